lufdex_mult DC transfer, gain, trim and headroom at both lengths
.include ../spice/lufdex_mult.spice

* KLU: with the coupling capacitors of the drawn cell's extraction, the default solver's
* factorisation took 80 % of the run (4 min at tt against 28 s, same figures). No .noise runs here.
.option klu

* SUPPLIES AND REFERENCES
vdd8 vdd8 0 {vdd}
vdd16 vdd16 0 {vdd}
vddref vddref 0 {vdd}
xrtop vddref vcm 0 rppd w=0.5u l=127u b=0
xrbot vcm 0 0 rppd w=0.5u l=258u b=0
xcvcm vcm 0 cap_cmim w=10u l=10u

* BIAS STAND-INS
iib8 vdd8 ib8 10u
iit8 vdd8 it8 1u
iib16 vdd16 ib16 5u
iit16 vdd16 it16 0.5u

* COEFFICIENT LINES
* V_c comes from a replica quad device at the quad's own current, with its
* source held at 0.25 V, so the gate bias follows the corner as in the coefficient generator.
vcoef coef 0 1
vrs8 rs8 0 0.25
irep8 vddref vc8 3.5u
xrep8 vc8 vc8 rs8 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vrs16 rs16 0 0.25
irep16 vddref vc16 1.75u
xrep16 vc16 vc16 rs16 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
bcp8 cp8 0 v=v(vc8)+0.03*v(coef)
bcn8 cn8 0 v=v(vc8)-0.03*v(coef)
bcp16 cp16 0 v=v(vc16)+0.03*v(coef)
bcn16 cn16 0 v=v(vc16)-0.03*v(coef)

* SIGNAL THROUGH 1 KOHM PER SIDE
vdif dif 0 0
bip sigp 0 v=0.65+v(dif)/2
bin sign 0 v=0.65-v(dif)/2
rip sigp inp 1k
rin sign inn 1k

* STATIC CONTROLS, TRIM CODE 15
vchop chop 0 0
vlen8 l8 0 0
vlen16 l16 0 {vdd}
vk0 k0 0 1
vk1 k1 0 1
vk2 k2 0 1
vk3 k3 0 1
vk4 k4 0 0
bt0 tr0 0 v=v(k0)*v(vddref)
bt1 tr1 0 v=v(k1)*v(vddref)
bt2 tr2 0 v=v(k2)*v(vddref)
bt3 tr3 0 v=v(k3)*v(vddref)
bt4 tr4 0 v=v(k4)*v(vddref)

* MULTIPLIERS
* The ammeter between the summing nodes stands in for the integrator's virtual short.
vam8 outp8 outn8 0
vam16 outp16 outn16 0
x8 inp inn cp8 cn8 chop tr0 tr1 tr2 tr3 tr4 l8 ib8 it8 vcm outp8 outn8 vdd8 0 lufdex_mult
x16 inp inn cp16 cn16 chop tr0 tr1 tr2 tr3 tr4 l16 ib16 it16 vcm outp16 outn16 vdd16 0 lufdex_mult

* REPLICA DEVICES
* The drawn cell's extraction renumbers its devices, so none inside it can be probed. Copies
* of the probed devices, held at the cell's own terminal voltages by controlled sources, give
* their currents, V_DSAT and V_TH. Their sizes must follow lufdex_mult_cell. The PMOS copies
* sit on a copy of the supply, so that their current stays out of i(vdd8).
er_vdd r_vdd 0 vdd8 0 1
er_inp r_inp 0 inp 0 1
er8_ib r8_ib 0 ib8 0 1
er8_cp r8_cp 0 cp8 0 1
er8_cn r8_cn 0 cn8 0 1
er8_gl r8_gl 0 x8.gl 0 1
er8_pb r8_pb 0 x8.xcell.pb 0 1
er8_fp r8_fp 0 x8.xcell.fp 0 1
er8_fn r8_fn 0 x8.xcell.fn 0 1
er8_tp r8_tp 0 x8.xcell.tp 0 1
er8_tn r8_tn 0 x8.xcell.tn 0 1
er8_sp r8_sp 0 x8.xcell.sp 0 1
er8_sn r8_sn 0 x8.xcell.sn 0 1
er8_qa r8_qa 0 x8.xcell.qa 0 1
er8_qb r8_qb 0 x8.xcell.qb 0 1
er16_ib r16_ib 0 ib16 0 1
er16_cp r16_cp 0 cp16 0 1
er16_cn r16_cn 0 cn16 0 1
er16_fp r16_fp 0 x16.xcell.fp 0 1
er16_tp r16_tp 0 x16.xcell.tp 0 1
er16_sp r16_sp 0 x16.xcell.sp 0 1
er16_sn r16_sn 0 x16.xcell.sn 0 1
er16_qa r16_qa 0 x16.xcell.qa 0 1
er16_qb r16_qb 0 x16.xcell.qb 0 1

xr8m1 r8_fp r_inp r8_tp 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr8mt1 r8_tp r8_ib 0 0 sg13_lv_nmos w=9u l=1u ng=9 as=1.7p ad=1.7p ps=13.4u pd=13.4u
xr8mt2 r8_tn r8_ib 0 0 sg13_lv_nmos w=9u l=1u ng=9 as=1.7p ad=1.7p ps=13.4u pd=13.4u
xr8mf1 r8_fp r8_pb r_vdd r_vdd sg13_lv_pmos w=34u l=1u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
xr8mf2 r8_fn r8_pb r_vdd r_vdd sg13_lv_pmos w=34u l=1u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
xr8ms1 r8_sp r8_ib 0 0 sg13_lv_nmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xr8ms2 r8_sn r8_ib 0 0 sg13_lv_nmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xr8q1 r8_qa r8_cp r8_sp 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr8q2 r8_qb r8_cn r8_sp 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr8q3 r8_qb r8_cp r8_sn 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr8ml1 r8_qa r8_gl r_vdd r_vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xr8ml2 r8_qb r8_gl r_vdd r_vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xr16m1 r16_fp r_inp r16_tp 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr16ms1 r16_sp r16_ib 0 0 sg13_lv_nmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xr16ms2 r16_sn r16_ib 0 0 sg13_lv_nmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xr16q1 r16_qa r16_cp r16_sp 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr16q2 r16_qb r16_cn r16_sp 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
save i(vdd8) i(vdd16) i(vam8) i(vam16) v(dif) v(vcm) v(vc8) v(ib8) v(vdd8) v(cp8)
+ v(outp8) v(outn8) v(outp16) v(outn16) v(x8.xcell.fp) v(x8.xcell.fn) v(x8.xcell.sp)
+ v(x8.xcell.tp) v(x8.xcell.tn) v(x16.xcell.tp) v(x16.xcell.tn) v(x8.xcell.sn)
+ v(x8.xcell.qa) v(x8.xcell.qb) v(x16.xcell.sp) v(x16.xcell.sn)
+ @n.xr8mf1.nsg13_lv_pmos[vdss] @n.xr8mf2.nsg13_lv_pmos[vdss]
+ @n.xr8ms1.nsg13_lv_nmos[vdss] @n.xr8ms2.nsg13_lv_nmos[vdss]
+ @n.xr8mt1.nsg13_lv_nmos[vdss] @n.xr8mt2.nsg13_lv_nmos[vdss]
+ @n.xr8ml1.nsg13_lv_pmos[vdss] @n.xr8ml2.nsg13_lv_pmos[vdss]
+ @n.xr8q1.nsg13_lv_nmos[vth] @n.xr8q3.nsg13_lv_nmos[vth]
+ @n.xr8q1.nsg13_lv_nmos[ids] @n.xr8q2.nsg13_lv_nmos[ids] @n.xr8m1.nsg13_lv_nmos[ids]
+ @n.xr16ms1.nsg13_lv_nmos[vdss] @n.xr16ms2.nsg13_lv_nmos[vdss] @n.xr16m1.nsg13_lv_nmos[ids]
+ @n.xr16q1.nsg13_lv_nmos[ids] @n.xr16q2.nsg13_lv_nmos[ids]

* IDLE SUPPLY CURRENT
tran 10n 2u
meas tran idd8 avg i(vdd8) from=1.5u to=2u
meas tran idd16 avg i(vdd16) from=1.5u to=2u
let idd8_ua = -idd8*1e6
let idd16_ua = -idd16*1e6
let idd_ratio_16_8 = idd16/idd8
print idd8_ua idd16_ua idd_ratio_16_8

* OPERATING POINT AT REST
op
let vsum_cm_v = (v(outp8)+v(outn8))/2
let vsum_cm16_v = (v(outp16)+v(outn16))/2
let vsum_cm_err_mv = (vsum_cm_v-v(vcm))*1e3
let vc_v = v(vc8)
let vib_margin_v = v(vdd8)-0.35-v(ib8)
let vfold_v = v(x8.xcell.fp)
let vqsrc_v = v(x8.xcell.sp)
let iq1 = @n.xr8q1.nsg13_lv_nmos[ids]
let iq2 = @n.xr8q2.nsg13_lv_nmos[ids]
let quad_steer = (iq1-iq2)/(iq1+iq2)
let iquad8_ua = (iq1+iq2)*1e6
let iquad16_ua = (@n.xr16q1.nsg13_lv_nmos[ids]+@n.xr16q2.nsg13_lv_nmos[ids])*1e6
print quad_steer iquad8_ua iquad16_ua
print vsum_cm_v vsum_cm16_v vsum_cm_err_mv vc_v vib_margin_v vfold_v vqsrc_v

* TRANSFER AGAINST INPUT AT FULL-SCALE COEFFICIENT
* Each margin is V_DS from the cell's nets less V_DSAT of its replica, the smaller of the
* pair at its worst point of the sweep.
dc vdif -0.3 0.3 0.01
let x = v(dif)
let id8 = -2*i(vam8)
let id16 = -2*i(vam16)
let dx = x-mean(x)
let fit8 = mean(dx*(id8-mean(id8)))/mean(dx*dx)
let fit16 = mean(dx*(id16-mean(id16)))/mean(dx*dx)
let lin8_pct = 100*vecmax(abs(id8-mean(id8)-fit8*dx))/(fit8*0.3)
let lin16_pct = 100*vecmax(abs(id16-mean(id16)-fit16*dx))/(fit16*0.3)
let tail8_min_v = (vecmin(v(x8.xcell.tp))+vecmin(v(x8.xcell.tn))-abs(vecmin(v(x8.xcell.tp))-vecmin(v(x8.xcell.tn))))/2
let tail16_min_v = (vecmin(v(x16.xcell.tp))+vecmin(v(x16.xcell.tn))-abs(vecmin(v(x16.xcell.tp))-vecmin(v(x16.xcell.tn))))/2
let m1 = vecmin(v(vdd8)-v(x8.xcell.fp)-@n.xr8mf1.nsg13_lv_pmos[vdss])
let m2 = vecmin(v(vdd8)-v(x8.xcell.fn)-@n.xr8mf2.nsg13_lv_pmos[vdss])
let fold_margin_v = (m1+m2-abs(m1-m2))/2
let m1 = vecmin(v(x8.xcell.sp)-@n.xr8ms1.nsg13_lv_nmos[vdss])
let m2 = vecmin(v(x8.xcell.sn)-@n.xr8ms2.nsg13_lv_nmos[vdss])
let sink_margin_v = (m1+m2-abs(m1-m2))/2
let m1 = vecmin(v(x16.xcell.sp)-@n.xr16ms1.nsg13_lv_nmos[vdss])
let m2 = vecmin(v(x16.xcell.sn)-@n.xr16ms2.nsg13_lv_nmos[vdss])
let sink16_margin_v = (m1+m2-abs(m1-m2))/2
let m1 = vecmin(v(x8.xcell.tp)-@n.xr8mt1.nsg13_lv_nmos[vdss])
let m2 = vecmin(v(x8.xcell.tn)-@n.xr8mt2.nsg13_lv_nmos[vdss])
let tail_margin_v = (m1+m2-abs(m1-m2))/2
let m1 = vecmin(v(vdd8)-v(x8.xcell.qa)-@n.xr8ml1.nsg13_lv_pmos[vdss])
let m2 = vecmin(v(vdd8)-v(x8.xcell.qb)-@n.xr8ml2.nsg13_lv_pmos[vdss])
let load_margin_v = (m1+m2-abs(m1-m2))/2
let fmax = (vecmax(v(x8.xcell.fp))+vecmax(v(x8.xcell.fn))+abs(vecmax(v(x8.xcell.fp))-vecmax(v(x8.xcell.fn))))/2
let fold_vsd_min_v = v(vdd8)[0]-fmax
let load_vsd_min_v = v(vdd8)[0]-vecmax(v(outp8))
let qsrc_min_v = (vecmin(v(x8.xcell.sp))+vecmin(v(x8.xcell.sn))-abs(vecmin(v(x8.xcell.sp))-vecmin(v(x8.xcell.sn))))/2
* V_DS - V_GS + V_TH of Q1 and Q3 is their drain-to-gate voltage plus V_TH.
let m1 = vecmin(@n.xr8q1.nsg13_lv_nmos[vth]+v(x8.xcell.qa)-v(cp8))
let m2 = vecmin(@n.xr8q3.nsg13_lv_nmos[vth]+v(x8.xcell.qb)-v(cp8))
let quad_gate_margin_v = (m1+m2-abs(m1-m2))/2
print lin8_pct lin16_pct tail8_min_v tail16_min_v qsrc_min_v fold_vsd_min_v load_vsd_min_v
print fold_margin_v sink_margin_v sink16_margin_v tail_margin_v load_margin_v quad_gate_margin_v

* LINEARITY OVER THE FRAME RANGE
dc vdif -0.2 0.2 0.01
let x = v(dif)
let id8 = -2*i(vam8)
let dx = x-mean(x)
let fit8 = mean(dx*(id8-mean(id8)))/mean(dx*dx)
let lin8_frame_pct = 100*vecmax(abs(id8-mean(id8)-fit8*dx))/(fit8*0.2)
print lin8_frame_pct

* GAIN AND STEERING AGAINST COEFFICIENT
* Each level is the secant over +/-0.1 V of input, normalised to the full-scale level.
alter vcoef dc=1
dc vdif -0.1 0.1 0.2
let id8 = -2*i(vam8)
let id16 = -2*i(vam16)
let g8_uav = (id8[1]-id8[0])/0.2*1e6
let g16_uav = (id16[1]-id16[0])/0.2*1e6
let ratio_16_8 = g16_uav/g8_uav
let gm_in = @n.xr8m1.nsg13_lv_nmos[ids]
let gm1_uav = (gm_in[1]-gm_in[0])/0.2*1e6
let steer_eff = g8_uav/(2*gm1_uav)
let gm_in = @n.xr16m1.nsg13_lv_nmos[ids]
let gm1_16_uav = (gm_in[1]-gm_in[0])/0.2*1e6
let steer16_eff = g16_uav/(2*gm1_16_uav)
print g8_uav g16_uav ratio_16_8 gm1_uav steer_eff gm1_16_uav steer16_eff
set g8full = "$&g8_uav"
set g16full = "$&g16_uav"
foreach level 0 0.383 0.707 0.924
  alter vcoef dc=$level
  dc vdif -0.1 0.1 0.2
  let id8 = -2*i(vam8)
  let id16 = -2*i(vam16)
  let g8c = (id8[1]-id8[0])/0.2*1e6
  let g16c = (id16[1]-id16[0])/0.2*1e6
  if $level = 0
    let g8_c0_uav = g8c
    let g16_c0_uav = g16c
    print g8_c0_uav g16_c0_uav
  else
    let s8 = g8c/$g8full/$level
    let s16 = g16c/$g16full/$level
    if $level = 0.383
      let steer_0p383 = s8
      let steer16_0p383 = s16
      print steer_0p383 steer16_0p383
    end
    if $level = 0.707
      let steer_0p707 = s8
      let steer16_0p707 = s16
      print steer_0p707 steer16_0p707
    end
    if $level = 0.924
      let steer_0p924 = s8
      let steer16_0p924 = s16
      print steer_0p924 steer16_0p924
    end
  end
end
alter vcoef dc=1

* TRIM UNIT FROM CODES 15 AND 16
save i(vam8) i(vam16)
op
let id8_15 = -2*i(vam8)
let id16_15 = -2*i(vam16)
set i8_15 = "$&id8_15"
set i16_15 = "$&id16_15"
alter vk0 dc=0
alter vk1 dc=0
alter vk2 dc=0
alter vk3 dc=0
alter vk4 dc=1
op
let iu8_na = (-2*i(vam8)-$i8_15)/2*1e9
let iu16_na = (-2*i(vam16)-$i16_15)/2*1e9
print iu8_na iu16_na
.endc

.end
