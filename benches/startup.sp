bias start-up from supply ramps of 1 us and 100 us
.param v0={vdd} tramp=1u
vdd vdd 0 pwl(0 {v0} {tramp} {vdd})
vlen len16 0 0
xbias len16 ib_mi ib_mq ib_c ib_oi ib_oq it_i it_q vcm_sum vcm_out vdd 0 lufdex_bias
.nodeset v(xbias.vbp)=0.6 v(xbias.vbn)=0.5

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
save vm4#branch

* RUNNING CURRENT, FORCED START
* The supply sits at its final value from the first point and the solved start is nudged
* toward the running state, so this run cannot report the dead state as the reference.
tran 10n 20u
meas tran irun avg vm4#branch from=15u to=20u
set irun_value = $&irun
let irun_ua = irun*1e6
echo "irun_ua = $&irun_ua"

* RAMPS FROM 0 V
* The settling time is measured against the forced run's band; a run that ends outside it
* did not start and reports the whole window.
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
end
.endc
.end
