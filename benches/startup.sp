bias start-up from supply ramps of 1 us and 100 us and from the dead state
.param v0={vdd} tramp=1u vbn0=0 vbp0=0
vdd vdd 0 pwl(0 {v0} {tramp} {vdd})
vlen len16 0 0
xbias len16 ib_mi ib_mq ib_c ib_oi ib_oq it_i it_q vcm_sum vcm_out vdd 0 lufdex_bias
.nodeset v(xbias.vbp)=0.6 v(xbias.vbn)=0.5
* The core's gate lines start every transient from these values. The forced run sets them to
* its own operating point and the ramps to 0 V, where both already are, so only the
* dead-state run, the one with uic, starts anywhere new.
.ic v(xbias.vbn)={vbn0} v(xbias.vbp)={vbp0}

* receiving diodes as in the blocks
XD1 ib_mi ib_mi 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD2 ib_mq ib_mq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD3 ib_c ib_c 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vm4 ib_oi d4 0
XD4 d4 d4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD5 ib_oq ib_oq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD6 it_i it_i 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD7 it_q it_q 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set wr_singlescale
set wr_vecnames
save vm4#branch vdd xbias.vbn xbias.vbp

* RUNNING CURRENT, FORCED START
* The supply sits at its final value from the first point and the solved start is nudged
* toward the running state, so this run cannot report the dead state as the reference.
op
let vbn_run = v(xbias.vbn)
let vbp_run = v(xbias.vbp)
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
alterparam vbn0=$&vbn_run
alterparam vbp0=$&vbp_run
reset
tran 10n 20u
meas tran irun avg vm4#branch from=15u to=20u
set irun_value = $&irun
let irun_ua = irun*1e6
echo "irun_ua = $&irun_ua"

* RAMPS FROM 0 V
* The settling time is measured against the forced run's band; a run that ends outside it
* did not start and reports the whole window.
alterparam vbn0=0
alterparam vbp0=0
foreach ramp 1u 100u
  alterparam v0=0
  alterparam tramp=$ramp
  reset
  let tend = $ramp + 30u
  tran 10n $&tend
  let lo = $irun_value*0.99
  let hi = $irun_value*1.01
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
  echo "time_us = $&tsettle"
  echo "settled_$ramp = $&final_in"
  wrdata startup_{$ramp}.txt vm4#branch
end

* DEAD STATE
* The supply is up from the first point with vbn at 0 V, vbp at vdd and every other node at
* 0 V, so only the start-up branch can bring the core into the band. The kit's compact models
* take no initial conditions and start uncharged, so the first step shares charge with the
* gate lines. Their values at the first point are printed to show that the core starts off.
alterparam v0=$vdd_value
alterparam vbn0=0
alterparam vbp0=$vdd_value
reset
tran 10n 20u uic
let lo = $irun_value*0.99
let hi = $irun_value*1.01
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
echo "dead_time_us = $&dead_us"
echo "settled_dead = $&final_in"
echo "dead_vbn_start_v = $&vbn_start"
echo "dead_vbp_start_v = $&vbp_start"
wrdata startup_dead.txt vm4#branch
.endc
.end
