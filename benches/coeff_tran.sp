coefficient generator, line settling
.include ../spice/lufdex_coeff.spice

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
iib vdd ib pwl(0 10u 500n 10u 500.1n 5u)

* SEQUENCE
* Selects and signs change on the rising clock edge, chop on the falling edge. 8 points until
* 500 ns, then 16 points with 100 ns pieces.
vsel_i0 sel_i0 0 pwl(0 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0 900n 0 900.1n {vdd})
vsel_i1 sel_i1 0 pwl(0 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0)
vsel_i2 sel_i2 0 pwl(0 0 450n 0 450.1n {vdd} 500n {vdd} 500.1n 0)
vsel_i3 sel_i3 0 pwl(0 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0)
vsel_i4 sel_i4 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 500n 0 500.1n {vdd} 900n {vdd} 900.1n 0)
vneg_i neg_i 0 pwl(0 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0)
vsel_q0 sel_q0 0 pwl(0 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 900n 0 900.1n {vdd})
vsel_q1 sel_q1 0 pwl(0 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0)
vsel_q2 sel_q2 0 pwl(0 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0)
vsel_q3 sel_q3 0 pwl(0 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0)
vsel_q4 sel_q4 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 450n 0 450.1n {vdd} 900n {vdd} 900.1n 0)
vneg_q neg_q 0 pwl(0 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0 900n 0 900.1n {vdd})
vchop chop 0 pwl(0 0 25n 0 25.1n {vdd} 75n {vdd} 75.1n 0 125n 0 125.1n {vdd} 175n {vdd} 175.1n 0 225n 0 225.1n {vdd} 275n {vdd} 275.1n 0 325n 0 325.1n {vdd} 375n {vdd} 375.1n 0 425n 0 425.1n {vdd} 475n {vdd} 475.1n 0 550n 0 550.1n {vdd} 650n {vdd} 650.1n 0 750n 0 750.1n {vdd} 850n {vdd} 850.1n 0 950n 0 950.1n {vdd})
vlen16 len16 0 pwl(0 0 500n 0 500.1n {vdd})

xc sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop
+ len16 ib ci_p ci_n cq_p cq_n vdd 0 lufdex_coeff

* QUAD STAND-INS
vqs qs 0 0.25
vqd qd 0 0.8
xq0_ci_p qd ci_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_ci_p qd ci_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq0_ci_n qd ci_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_ci_n qd ci_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq0_cq_p qd cq_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_cq_p qd cq_p qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq0_cq_n qd cq_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq1_cq_n qd cq_n qs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* Settling is counted from the chop input edge to the last time the difference is more than 1% of
* full scale away from its final value. tau comes from the 10% and 90% crossings.
save ci_p ci_n cq_p cq_n xc.xlines.hi0 xc.xlines.hi2 xc.xlines.mid
tran 20p 1000n
let di = v(ci_p) - v(ci_n)
let dq = v(cq_p) - v(cq_n)
let cmi = (v(ci_p) + v(ci_n))/2
let cmq = (v(cq_p) + v(cq_n))/2

* FULL-SCALE SWAP, I AT 275 NS
meas tran v0i8 find di at=274.9n
meas tran v1i8 find di at=299.9n
let loi8 = v0i8 + 0.1*(v1i8 - v0i8)
let hii8 = v0i8 + 0.9*(v1i8 - v0i8)
meas tran tai8 when di=$&loi8 cross=1 from=275n to=299.9n
meas tran tbi8 when di=$&hii8 cross=1 from=275n to=299.9n
let taui8 = (tbi8 - tai8)/ln(9)
let badi8 = (abs(di - v1i8) gt 0.01*abs(v1i8)) and (time ge 275n) and (time le 299.9n)
let seti8 = vecmax(badi8*time) - 275.05n
* FULL-SCALE SWAP, Q AT 325 NS
meas tran v0q8 find dq at=324.9n
meas tran v1q8 find dq at=349.9n
let loq8 = v0q8 + 0.1*(v1q8 - v0q8)
let hiq8 = v0q8 + 0.9*(v1q8 - v0q8)
meas tran taq8 when dq=$&loq8 cross=1 from=325n to=349.9n
meas tran tbq8 when dq=$&hiq8 cross=1 from=325n to=349.9n
let tauq8 = (tbq8 - taq8)/ln(9)
let badq8 = (abs(dq - v1q8) gt 0.01*abs(v1q8)) and (time ge 325n) and (time le 349.9n)
let setq8 = vecmax(badq8*time) - 325.05n
* FULL-SCALE SWAP, I AT 950 NS
meas tran v0i16 find di at=949.9n
meas tran v1i16 find di at=999.9n
let loi16 = v0i16 + 0.1*(v1i16 - v0i16)
let hii16 = v0i16 + 0.9*(v1i16 - v0i16)
meas tran tai16 when di=$&loi16 cross=1 from=950n to=999.9n
meas tran tbi16 when di=$&hii16 cross=1 from=950n to=999.9n
let taui16 = (tbi16 - tai16)/ln(9)
let badi16 = (abs(di - v1i16) gt 0.01*abs(v1i16)) and (time ge 950n) and (time le 999.9n)
let seti16 = vecmax(badi16*time) - 950.05n
* FULL-SCALE SWAP, Q AT 950 NS
meas tran v0q16 find dq at=949.9n
meas tran v1q16 find dq at=999.9n
let loq16 = v0q16 + 0.1*(v1q16 - v0q16)
let hiq16 = v0q16 + 0.9*(v1q16 - v0q16)
meas tran taq16 when dq=$&loq16 cross=1 from=950n to=999.9n
meas tran tbq16 when dq=$&hiq16 cross=1 from=950n to=999.9n
let tauq16 = (tbq16 - taq16)/ln(9)
let badq16 = (abs(dq - v1q16) gt 0.01*abs(v1q16)) and (time ge 950n) and (time le 999.9n)
let setq16 = vecmax(badq16*time) - 950.05n

* COMMON-MODE STEP AT EVERY CHOP EDGE
let cmstep = 0
meas tran ri0 find cmi at=24.9n
meas tran xi0 max cmi from=25n to=45n
meas tran ni0 min cmi from=25n to=45n
let cmstep = max(cmstep, max(xi0 - ri0, ri0 - ni0))
meas tran rq0 find cmq at=24.9n
meas tran xq0 max cmq from=25n to=45n
meas tran nq0 min cmq from=25n to=45n
let cmstep = max(cmstep, max(xq0 - rq0, rq0 - nq0))
meas tran ri1 find cmi at=74.9n
meas tran xi1 max cmi from=75n to=95n
meas tran ni1 min cmi from=75n to=95n
let cmstep = max(cmstep, max(xi1 - ri1, ri1 - ni1))
meas tran rq1 find cmq at=74.9n
meas tran xq1 max cmq from=75n to=95n
meas tran nq1 min cmq from=75n to=95n
let cmstep = max(cmstep, max(xq1 - rq1, rq1 - nq1))
meas tran ri2 find cmi at=124.9n
meas tran xi2 max cmi from=125n to=145n
meas tran ni2 min cmi from=125n to=145n
let cmstep = max(cmstep, max(xi2 - ri2, ri2 - ni2))
meas tran rq2 find cmq at=124.9n
meas tran xq2 max cmq from=125n to=145n
meas tran nq2 min cmq from=125n to=145n
let cmstep = max(cmstep, max(xq2 - rq2, rq2 - nq2))
meas tran ri3 find cmi at=174.9n
meas tran xi3 max cmi from=175n to=195n
meas tran ni3 min cmi from=175n to=195n
let cmstep = max(cmstep, max(xi3 - ri3, ri3 - ni3))
meas tran rq3 find cmq at=174.9n
meas tran xq3 max cmq from=175n to=195n
meas tran nq3 min cmq from=175n to=195n
let cmstep = max(cmstep, max(xq3 - rq3, rq3 - nq3))
meas tran ri4 find cmi at=224.9n
meas tran xi4 max cmi from=225n to=245n
meas tran ni4 min cmi from=225n to=245n
let cmstep = max(cmstep, max(xi4 - ri4, ri4 - ni4))
meas tran rq4 find cmq at=224.9n
meas tran xq4 max cmq from=225n to=245n
meas tran nq4 min cmq from=225n to=245n
let cmstep = max(cmstep, max(xq4 - rq4, rq4 - nq4))
meas tran ri5 find cmi at=274.9n
meas tran xi5 max cmi from=275n to=295n
meas tran ni5 min cmi from=275n to=295n
let cmstep = max(cmstep, max(xi5 - ri5, ri5 - ni5))
meas tran rq5 find cmq at=274.9n
meas tran xq5 max cmq from=275n to=295n
meas tran nq5 min cmq from=275n to=295n
let cmstep = max(cmstep, max(xq5 - rq5, rq5 - nq5))
meas tran ri6 find cmi at=324.9n
meas tran xi6 max cmi from=325n to=345n
meas tran ni6 min cmi from=325n to=345n
let cmstep = max(cmstep, max(xi6 - ri6, ri6 - ni6))
meas tran rq6 find cmq at=324.9n
meas tran xq6 max cmq from=325n to=345n
meas tran nq6 min cmq from=325n to=345n
let cmstep = max(cmstep, max(xq6 - rq6, rq6 - nq6))
meas tran ri7 find cmi at=374.9n
meas tran xi7 max cmi from=375n to=395n
meas tran ni7 min cmi from=375n to=395n
let cmstep = max(cmstep, max(xi7 - ri7, ri7 - ni7))
meas tran rq7 find cmq at=374.9n
meas tran xq7 max cmq from=375n to=395n
meas tran nq7 min cmq from=375n to=395n
let cmstep = max(cmstep, max(xq7 - rq7, rq7 - nq7))
meas tran ri8 find cmi at=424.9n
meas tran xi8 max cmi from=425n to=445n
meas tran ni8 min cmi from=425n to=445n
let cmstep = max(cmstep, max(xi8 - ri8, ri8 - ni8))
meas tran rq8 find cmq at=424.9n
meas tran xq8 max cmq from=425n to=445n
meas tran nq8 min cmq from=425n to=445n
let cmstep = max(cmstep, max(xq8 - rq8, rq8 - nq8))
meas tran ri9 find cmi at=474.9n
meas tran xi9 max cmi from=475n to=495n
meas tran ni9 min cmi from=475n to=495n
let cmstep = max(cmstep, max(xi9 - ri9, ri9 - ni9))
meas tran rq9 find cmq at=474.9n
meas tran xq9 max cmq from=475n to=495n
meas tran nq9 min cmq from=475n to=495n
let cmstep = max(cmstep, max(xq9 - rq9, rq9 - nq9))
meas tran ri10 find cmi at=549.9n
meas tran xi10 max cmi from=550n to=570n
meas tran ni10 min cmi from=550n to=570n
let cmstep = max(cmstep, max(xi10 - ri10, ri10 - ni10))
meas tran rq10 find cmq at=549.9n
meas tran xq10 max cmq from=550n to=570n
meas tran nq10 min cmq from=550n to=570n
let cmstep = max(cmstep, max(xq10 - rq10, rq10 - nq10))
meas tran ri11 find cmi at=649.9n
meas tran xi11 max cmi from=650n to=670n
meas tran ni11 min cmi from=650n to=670n
let cmstep = max(cmstep, max(xi11 - ri11, ri11 - ni11))
meas tran rq11 find cmq at=649.9n
meas tran xq11 max cmq from=650n to=670n
meas tran nq11 min cmq from=650n to=670n
let cmstep = max(cmstep, max(xq11 - rq11, rq11 - nq11))
meas tran ri12 find cmi at=749.9n
meas tran xi12 max cmi from=750n to=770n
meas tran ni12 min cmi from=750n to=770n
let cmstep = max(cmstep, max(xi12 - ri12, ri12 - ni12))
meas tran rq12 find cmq at=749.9n
meas tran xq12 max cmq from=750n to=770n
meas tran nq12 min cmq from=750n to=770n
let cmstep = max(cmstep, max(xq12 - rq12, rq12 - nq12))
meas tran ri13 find cmi at=849.9n
meas tran xi13 max cmi from=850n to=870n
meas tran ni13 min cmi from=850n to=870n
let cmstep = max(cmstep, max(xi13 - ri13, ri13 - ni13))
meas tran rq13 find cmq at=849.9n
meas tran xq13 max cmq from=850n to=870n
meas tran nq13 min cmq from=850n to=870n
let cmstep = max(cmstep, max(xq13 - rq13, rq13 - nq13))
meas tran ri14 find cmi at=949.9n
meas tran xi14 max cmi from=950n to=970n
meas tran ni14 min cmi from=950n to=970n
let cmstep = max(cmstep, max(xi14 - ri14, ri14 - ni14))
meas tran rq14 find cmq at=949.9n
meas tran xq14 max cmq from=950n to=970n
meas tran nq14 min cmq from=950n to=970n
let cmstep = max(cmstep, max(xq14 - rq14, rq14 - nq14))

* TAP DISTURBANCE
meas tran hiref find v(xc.xlines.hi0) at=199n
meas tran himax max v(xc.xlines.hi0) from=200n to=500n
meas tran himin min v(xc.xlines.hi0) from=200n to=500n

* FIGURES
let tau_ns = 1e9*max(taui8, tauq8)
let settle1pct_ns = 1e9*max(seti8, setq8)
let tau16_ns = 1e9*max(taui16, tauq16)
let settle1pct16_ns = 1e9*max(seti16, setq16)
let cm_step_mv = 1000*cmstep
let tap_kick_mv = 1000*max(himax - hiref, hiref - himin)
echo "tau_ns = $&tau_ns"
echo "settle1pct_ns = $&settle1pct_ns"
echo "tau16_ns = $&tau16_ns"
echo "settle1pct16_ns = $&settle1pct16_ns"
echo "cm_step_mv = $&cm_step_mv"
echo "tap_kick_mv = $&tap_kick_mv"
.endc
.end
