coefficient generator, line levels and supply current
.include ../spice/lufdex_coeff.spice

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
iib vdd ib pwl(0 10u 1300n 10u 1300.1n 5u)

* DIGITAL INPUTS
vsel_i0 sel_i0 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 1300n 0 1300.1n {vdd} 2000n {vdd} 2000.1n 0)
vsel_i1 sel_i1 0 pwl(0 0 500n 0 500.1n {vdd} 700n {vdd} 700.1n 0)
vsel_i2 sel_i2 0 pwl(0 0 700n 0 700.1n {vdd} 900n {vdd} 900.1n 0)
vsel_i3 sel_i3 0 pwl(0 0 900n 0 900.1n {vdd} 1100n {vdd} 1100.1n 0)
vsel_i4 sel_i4 0 pwl(0 0 1100n 0 1100.1n {vdd} 1300n {vdd} 1300.1n 0 2000n 0 2000.1n {vdd})
vneg_i neg_i 0 pwl(0 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd} 1100n {vdd} 1100.1n 0 1200n 0 1200.1n {vdd} 1300n {vdd} 1300.1n 0 1800n 0 1800.1n {vdd} 2000n {vdd} 2000.1n 0)
vsel_q0 sel_q0 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 1300n 0 1300.1n {vdd} 2000n {vdd} 2000.1n 0)
vsel_q1 sel_q1 0 pwl(0 0 500n 0 500.1n {vdd} 700n {vdd} 700.1n 0)
vsel_q2 sel_q2 0 pwl(0 0 700n 0 700.1n {vdd} 900n {vdd} 900.1n 0)
vsel_q3 sel_q3 0 pwl(0 0 900n 0 900.1n {vdd} 1100n {vdd} 1100.1n 0)
vsel_q4 sel_q4 0 pwl(0 0 1100n 0 1100.1n {vdd} 1300n {vdd} 1300.1n 0 2000n 0 2000.1n {vdd})
vneg_q neg_q 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1200n {vdd} 1200.1n 0 1300n 0 1300.1n {vdd} 1800n {vdd} 1800.1n 0 2000n 0 2000.1n {vdd})
vchop chop 0 0
vlen16 len16 0 pwl(0 0 1300n 0 1300.1n {vdd})

xc sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop
+ len16 ib ci_p ci_n cq_p cq_n vdd 0 lufdex_coeff

* QUAD STAND-INS
vqs qs 0 0.25
vqd_ci_p qd_ci_p 0 0.8
xq0_ci_p qd_ci_p ci_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_ci_p qd_ci_p ci_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vqd_ci_n qd_ci_n 0 0.8
xq0_ci_n qd_ci_n ci_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_ci_n qd_ci_n ci_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vqd_cq_p qd_cq_p 0 0.8
xq0_cq_p qd_cq_p cq_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_cq_p qd_cq_p cq_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vqd_cq_n qd_cq_n 0 0.8
xq0_cq_n qd_cq_n cq_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_cq_n qd_cq_n cq_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
save ci_p ci_n cq_p cq_n xc.xlines.vc xc.xlines.rep_source xc.xlines.lo0 xc.level ib i(vvdd) i(vqd_ci_p) i(vqd_ci_n)
tran 0.1n 2200n
let di = v(ci_p) - v(ci_n)
let dq = v(cq_p) - v(cq_n)
let cmi = (v(ci_p) + v(ci_n))/2
let cmq = (v(cq_p) + v(cq_n))/2
meas tran di00 find di at=399n
meas tran dq00 find dq at=399n
meas tran cmi00 find cmi at=399n
meas tran cmq00 find cmq at=399n
meas tran di01 find di at=499n
meas tran dq01 find dq at=499n
meas tran cmi01 find cmi at=499n
meas tran cmq01 find cmq at=499n
meas tran di10 find di at=599n
meas tran dq10 find dq at=599n
meas tran cmi10 find cmi at=599n
meas tran cmq10 find cmq at=599n
meas tran di11 find di at=699n
meas tran dq11 find dq at=699n
meas tran cmi11 find cmi at=699n
meas tran cmq11 find cmq at=699n
meas tran di20 find di at=799n
meas tran dq20 find dq at=799n
meas tran cmi20 find cmi at=799n
meas tran cmq20 find cmq at=799n
meas tran di21 find di at=899n
meas tran dq21 find dq at=899n
meas tran cmi21 find cmi at=899n
meas tran cmq21 find cmq at=899n
meas tran di30 find di at=999n
meas tran dq30 find dq at=999n
meas tran cmi30 find cmi at=999n
meas tran cmq30 find cmq at=999n
meas tran di31 find di at=1099n
meas tran dq31 find dq at=1099n
meas tran cmi31 find cmi at=1099n
meas tran cmq31 find cmq at=1099n
meas tran di40 find di at=1199n
meas tran dq40 find dq at=1199n
meas tran cmi40 find cmi at=1199n
meas tran cmq40 find cmq at=1199n
meas tran di41 find di at=1299n
meas tran dq41 find dq at=1299n
meas tran cmi41 find cmi at=1299n
meas tran cmq41 find cmq at=1299n
meas tran dis00 find di at=1799n
meas tran dqs00 find dq at=1799n
meas tran dis01 find di at=1999n
meas tran dqs01 find dq at=1999n
meas tran dis40 find di at=2199n
meas tran dqs40 find dq at=2199n
meas tran vc8 find v(xc.xlines.vc) at=1299n
meas tran vc16 find v(xc.xlines.vc) at=2199n
meas tran vib8 find v(ib) at=1299n
meas tran foot8 find v(xc.xlines.lo0) at=1299n
meas tran foot16 find v(xc.xlines.lo0) at=2199n
meas tran level8 find v(xc.level) at=1299n
meas tran level16 find v(xc.level) at=2199n
meas tran vsrc8 find v(xc.xlines.rep_source) at=1299n
meas tran iq8 find i(vqd_ci_p) at=1299n
meas tran iqn8 find i(vqd_ci_n) at=1299n
meas tran idd8 avg i(vvdd) from=1249n to=1299n
meas tran idd16 avg i(vvdd) from=2149n to=2199n

* FIGURES
let fsi = (di00 - di01)/2
let fsq = (dq01 - dq00)/2
let fs16 = (dis00 - dis01)/2
let vc_v = vc8
let vc16_v = vc16
let fs_mv = 1000*fsi
let fs16_mv = 1000*fs16
let lvl_0p924 = (di10 - di11)/2/fsi
let lvl_0p707 = (di20 - di21)/2/fsi
let lvl_0p383 = (di30 - di31)/2/fsi
let lvl_0 = max(abs(di40), abs(di41))/fsi
let lvlq_0p924 = (dq11 - dq10)/2/fsq
let lvlq_0p707 = (dq21 - dq20)/2/fsq
let lvlq_0p383 = (dq31 - dq30)/2/fsq
let lvlq_0 = max(abs(dq40), abs(dq41))/fsq
let cm = vector(20)
let cm[0] = cmi00
let cm[1] = cmi01
let cm[2] = cmi10
let cm[3] = cmi11
let cm[4] = cmi20
let cm[5] = cmi21
let cm[6] = cmi30
let cm[7] = cmi31
let cm[8] = cmi40
let cm[9] = cmi41
let cm[10] = cmq00
let cm[11] = cmq01
let cm[12] = cmq10
let cm[13] = cmq11
let cm[14] = cmq20
let cm[15] = cmq21
let cm[16] = cmq30
let cm[17] = cmq31
let cm[18] = cmq40
let cm[19] = cmq41
let cm_v = mean(cm)
let cm_spread_mv = 1000*(vecmax(cm) - vecmin(cm))
let cm_vc_mv = 1000*(mean(cm) - vc8)
let iquad_ua = -1e6*(iq8 + iqn8)/4
let vib_v = vib8
let vsrc_v = vsrc8
let foot_v = foot8
let foot16_v = foot16
let level_v = level8
let level16_v = level16
let idd8_ua = -1e6*idd8
let idd16_ua = -1e6*idd16
echo "vc_v = $&vc_v"
echo "vc16_v = $&vc16_v"
echo "fs_mv = $&fs_mv"
echo "fs16_mv = $&fs16_mv"
echo "lvl_0p924 = $&lvl_0p924"
echo "lvl_0p707 = $&lvl_0p707"
echo "lvl_0p383 = $&lvl_0p383"
echo "lvl_0 = $&lvl_0"
echo "lvlq_0p924 = $&lvlq_0p924"
echo "lvlq_0p707 = $&lvlq_0p707"
echo "lvlq_0p383 = $&lvlq_0p383"
echo "lvlq_0 = $&lvlq_0"
echo "cm_v = $&cm_v"
echo "cm_spread_mv = $&cm_spread_mv"
echo "cm_vc_mv = $&cm_vc_mv"
echo "iquad_ua = $&iquad_ua"
echo "vsrc_v = $&vsrc_v"
echo "vib_v = $&vib_v"
echo "foot_v = $&foot_v"
echo "foot16_v = $&foot16_v"
echo "level_v = $&level_v"
echo "level16_v = $&level16_v"
echo "idd8_ua = $&idd8_ua"
echo "idd16_ua = $&idd16_ua"
.endc
.end
