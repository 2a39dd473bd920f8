bias start-up from supply ramps of 1 us and 100 us and from the dead state, at both lengths
.param v0={vdd} tramp=1u vbn0=0 vbp0=0 sixteen=0
vdd vdd 0 pwl(0 {v0} {tramp} {vdd})
vlen len16 0 pwl(0 {sixteen*v0} {tramp} {sixteen*vdd})
xbias len16 ib_mi ib_mq ib_c ib_oi ib_oq it_i it_q vcm_sum vcm_out vdd 0 lufdex_bias
.nodeset v(xbias.vbp)=0.6 v(xbias.vbn)=0.5
* The core's gate lines start every transient from these values. The forced run sets them to
* its own operating point and the ramps to 0 V, where both already are, so only the
* dead-state run, the one with uic, starts anywhere new.
.ic v(xbias.vbn)={vbn0} v(xbias.vbp)={vbp0}

* RECEIVERS
* Each output carries the receiving diode of its block and the gates mirrored from it, named
* as in lufdex_core. Mirror devices with the same finger size are merged into one device with
* its drain on vdd, which keeps their gate area and gate current. XMA2 of each CM amplifier
* carries the whole tail current of its XMC0, because its partner XMA1 is left out. The wire
* estimates of the ib and it outputs are inside lufdex_bias, and the core puts none on vcm_sum
* or vcm_out, which carry 1.5 pF each inside the bias.

* MULTIPLIER I
XMBI ib_mi ib_mi 0 0 sg13_lv_nmos w=10u l=1u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u       ; xmult_i.xcell XMB0
XMMI vdd ib_mi 0 0 sg13_lv_nmos w=52u l=1u ng=52 as=10.2p ad=9.18p ps=80.4u pd=72.36u       ; xmult_i.xcell XMB1, XMT1, XMT2, XMS1, XMS2
XMCI cti ib_mi 0 0 sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u          ; xmult_i.xcmamp XMC0
XMAI vdd vcm_sum cti 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u      ; xmult_i.xcmamp XMA2
XTDI it_i it_i 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; xmult_i.xcell XMDI
XTS0I dk1i it_i 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; xmult_i.xcell XMD0 to XMD4
XTS1I dk2i it_i dk1i 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTS2I dk3i it_i dk2i 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTS3I dk4i it_i dk3i 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTS4I vdd it_i dk4i 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MULTIPLIER Q
XMBQ ib_mq ib_mq 0 0 sg13_lv_nmos w=10u l=1u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u       ; xmult_q.xcell XMB0
XMMQ vdd ib_mq 0 0 sg13_lv_nmos w=52u l=1u ng=52 as=10.2p ad=9.18p ps=80.4u pd=72.36u       ; xmult_q.xcell XMB1, XMT1, XMT2, XMS1, XMS2
XMCQ ctq ib_mq 0 0 sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u          ; xmult_q.xcmamp XMC0
XMAQ vdd vcm_sum ctq 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u      ; xmult_q.xcmamp XMA2
XTDQ it_q it_q 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; xmult_q.xcell XMDI
XTS0Q dk1q it_q 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; xmult_q.xcell XMD0 to XMD4
XTS1Q dk2q it_q dk1q 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTS2Q dk3q it_q dk2q 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTS3Q dk4q it_q dk3q 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTS4Q vdd it_q dk4q 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COEFFICIENT GENERATOR
XCB ib_c ib_c 0 0 sg13_lv_nmos w=16u l=2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u        ; xcoeff.xlines XMB0
XCM vdd ib_c 0 0 sg13_lv_nmos w=16u l=2u ng=16 as=3.74p ad=2.72p ps=29.48u pd=21.44u         ; xcoeff.xlines XMB1, XMK0, xcoeff.xlevel XMK1

* INTEGRATOR I
* The ammeter sits in the diode's drain alone, so it reads the current that the OTA's mirrors
* copy and not the charge into their gates.
vm4 ib_oi d4 0
XODI d4 ib_oi 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u          ; xinteg_i.xamplifier xmb
XOTI vdd ib_oi 0 0 sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u     ; xinteg_i.xamplifier xmt
XOBI vdd ib_oi 0 0 sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u       ; xinteg_i.xamplifier xmbp, xmbc

* INTEGRATOR Q
XODQ ib_oq ib_oq 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u       ; xinteg_q.xamplifier xmb
XOTQ vdd ib_oq 0 0 sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u     ; xinteg_q.xamplifier xmt
XOBQ vdd ib_oq 0 0 sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u       ; xinteg_q.xamplifier xmbp, xmbc

* COMMON-MODE FEEDBACK
* Each CMFB is held in its sample phase, the heavier one for these nets: its two sampling
* capacitors then sit between vcm_out and the OTA's bias line, which is the CMFB reference.
* The sense capacitors hang between the control node and the outputs and load no bias net.
XCSPI vcm_out ib_oi cap_cmim w=7.8u l=7.8u                                                   ; xinteg_i.xcmfb xcsp
XCSNI vcm_out ib_oi cap_cmim w=7.8u l=7.8u                                                   ; xinteg_i.xcmfb xcsn
XCSPQ vcm_out ib_oq cap_cmim w=7.8u l=7.8u                                                   ; xinteg_q.xcmfb xcsp
XCSNQ vcm_out ib_oq cap_cmim w=7.8u l=7.8u                                                   ; xinteg_q.xcmfb xcsn

.control
set wr_singlescale
set wr_vecnames
save vm4#branch vdd xbias.vbn xbias.vbp

* RUNNING CURRENT, FORCED START
* The supply sits at its final value from the first point and the solved start is nudged
* toward the running state, so this run cannot report the dead state as the reference.
* len16 follows the supply, as a logic high does. The run is quiet, so steps of 100 ns give
* the same current as 10 ns.
foreach length 0 1
  alterparam sixteen=$length
  alterparam vbn0=0
  alterparam vbp0=0
  reset
  op
  let vbn_run = v(xbias.vbn)
  let vbp_run = v(xbias.vbp)
  let vdd_now = v(vdd)
  set vdd_value = $&vdd_now
  alterparam vbn0=$&vbn_run
  alterparam vbp0=$&vbp_run
  reset
  tran 100n 20u
  meas tran irun avg vm4#branch from=15u to=20u
  let irun_ua = irun*1e6
  if $length = 0
    set irun_8 = $&irun
    echo "irun_ua = $&irun_ua"
  else
    set irun_16 = $&irun
    echo "irun_ua_16 = $&irun_ua"
  end
end

* RAMPS FROM 0 V
* The settling time is measured against the forced run's band at the same length; a run that
* ends outside it did not start and reports the whole window. The figures without a length
* take the worse length. The 100 us ramp takes steps of up to 50 ns, which moved no figure
* against 10 ns; the breakpoint at the end of the ramp still restarts it with short steps.
alterparam vbn0=0
alterparam vbp0=0
foreach ramp 1u 100u
  set time_worst = 0
  set settled_worst = 1
  foreach length 0 1
    set points = 8
    set reference = $irun_8
    if $length = 1
      set points = 16
      set reference = $irun_16
    end
    alterparam sixteen=$length
    alterparam v0=0
    alterparam tramp=$ramp
    reset
    let tend = $ramp + 30u
    set step = 10n
    if $ramp = 100u
      set step = 50n
    end
    tran $step $&tend
    let lo = $reference*0.99
    let hi = $reference*1.01
    let ir = vm4#branch
    let t = time
    let n = length(t)
    let last = 0
    let k = 0
    while k < n
      if t[k] >= $ramp
        if ir[k] < lo or ir[k] > hi
          let last = t[k]
        end
      end
      let k = k + 1
    end
    let final_in = 1
    if ir[n-1] < lo or ir[n-1] > hi
      let final_in = 0
      let last = t[n-1]
    end
    let tsettle = (last - $ramp)*1e6
    if tsettle < 0
      let tsettle = 0
    end
    echo "time_us_$points = $&tsettle"
    echo "settled_{$ramp}_$points = $&final_in"
    let worst = $time_worst
    if tsettle > worst
      set time_worst = $&tsettle
    end
    if final_in < 1
      set settled_worst = 0
    end
    if $length = 0
      wrdata startup_{$ramp}.txt vm4#branch
    end
  end
  echo "time_us = $time_worst"
  echo "settled_$ramp = $settled_worst"
end

* DEAD STATE
* The supply is up from the first point with vbn at 0 V, vbp at vdd and every other node at
* 0 V, so only the start-up branch can bring the core into the band. The kit's compact models
* take no initial conditions and start uncharged, so the first step shares charge with the
* gate lines. Their values at the first point are printed to show that the core starts off.
alterparam v0=$vdd_value
alterparam vbn0=0
alterparam vbp0=$vdd_value
set dead_worst = 0
set settled_dead_worst = 1
foreach length 0 1
  set points = 8
  set reference = $irun_8
  if $length = 1
    set points = 16
    set reference = $irun_16
  end
  alterparam sixteen=$length
  reset
  tran 10n 20u uic
  let lo = $reference*0.99
  let hi = $reference*1.01
  let ir = vm4#branch
  let t = time
  let n = length(t)
  let last = 0
  let k = 0
  while k < n
    if ir[k] < lo or ir[k] > hi
      let last = t[k]
    end
    let k = k + 1
  end
  let final_in = 1
  if ir[n-1] < lo or ir[n-1] > hi
    let final_in = 0
    let last = t[n-1]
  end
  let dead_us = last*1e6
  let vbn_dead = v(xbias.vbn)
  let vbp_dead = v(xbias.vbp)
  let vbn_start = vbn_dead[0]
  let vbp_start = vbp_dead[0]
  echo "dead_time_us_$points = $&dead_us"
  echo "settled_dead_$points = $&final_in"
  let worst = $dead_worst
  if dead_us > worst
    set dead_worst = $&dead_us
  end
  if final_in < 1
    set settled_dead_worst = 0
  end
  if $length = 0
    echo "dead_vbn_start_v = $&vbn_start"
    echo "dead_vbp_start_v = $&vbp_start"
    wrdata startup_dead.txt vm4#branch
  else
    echo "dead_vbn_start_v_16 = $&vbn_start"
    echo "dead_vbp_start_v_16 = $&vbp_start"
  end
end
echo "dead_time_us = $dead_worst"
echo "settled_dead = $settled_dead_worst"
.endc
.end
