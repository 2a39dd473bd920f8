lufdex_integ reset from full scale

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
xrct vdd vcm vss rppd w=1u l=54u b=0
xrcb vcm vss vss rppd w=1u l=46u b=0
xccm vcm vss cap_cmim w=30u l=30u
xrst vdd vcs vss rppd w=1u l=33u b=0
xrsb vcs vss vss rppd w=1u l=67u b=0
xccs vcs vss cap_cmim w=30u l=30u
vlow low 0 0
vhigh high 0 {vdd}

* RESET AND TEST CURRENTS
* Each side takes 3 uA, so 100 ns at 8 points and 200 ns at 16 points reach 0.3 V
* differential. Reset rises at 560 ns and 880 ns and is then held for the switch readings.
vrst rst 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 560n 0 560.1n {vdd} 620n {vdd} 620.1n 0 880n 0 880.1n {vdd})
itp8 sp8 vss pwl(0 0 320n 0 320.1n 3u 420n 3u 420.1n 0 640n 0 640.1n -3u 740n -3u 740.1n 0)
itn8 vss sn8 pwl(0 0 320n 0 320.1n 3u 420n 3u 420.1n 0 640n 0 640.1n -3u 740n -3u 740.1n 0)
itp16 sp16 vss pwl(0 0 320n 0 320.1n 3u 520n 3u 520.1n 0 640n 0 640.1n -3u 840n -3u 840.1n 0)
itn16 vss sn16 pwl(0 0 320n 0 320.1n 3u 520n 3u 520.1n 0 640n 0 640.1n -3u 840n -3u 840.1n 0)

* Switch readings under reset: 10 uA through the output short, then through the summing short.
iop8 on8 op8 pwl(0 0 940n 0 940.1n 10u 1000n 10u 1000.1n 0)
isp8 sn8 sp8 pwl(0 0 1000n 0 1000.1n 10u)
iop16 on16 op16 pwl(0 0 940n 0 940.1n 10u 1000n 10u 1000.1n 0)
isp16 sn16 sp16 pwl(0 0 1000n 0 1000.1n 10u)

* 8 POINTS
* kit clock buffers on their own supply
vclkdd clkdd 0 {vdd}
vclk8 clk8_in 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
xclkbuf8 clk8 clk8_in clkdd 0 sg13g2_buf_4
iib8 vdd ib8 10u
x8 sp8 sn8 op8 on8 clk8 rst low ib8 vcm vdd vss lufdex_integ
rsp8 sp8 vcs 10meg
rsn8 sn8 vcs 10meg
csp8 sp8 vss 100f
csn8 sn8 vss 100f
clp8 op8 vss 0.5p
cln8 on8 vss 0.5p

* 16 POINTS
vclk16 clk16_in 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
xclkbuf16 clk16 clk16_in clkdd 0 sg13g2_buf_4
iib16 vdd ib16 5u
x16 sp16 sn16 op16 on16 clk16 rst high ib16 vcm vdd vss lufdex_integ
rsp16 sp16 vcs 10meg
rsn16 sn16 vcs 10meg
csp16 sp16 vss 100f
csn16 sn16 vss 100f
clp16 op16 vss 0.5p
cln16 on16 vss 0.5p

* The control node of the switched-capacitor loop has no DC path. A servo through 1 GOhm sets
* it in the operating point, so the run starts with both common modes in place, and carries
* too little current to matter afterwards.
bset8 set8 vss v = v(ib8) + 20*((v(op8) + v(on8))/2 - v(vcm))
rset8 set8 x8.control 1g
bset16 set16 vss v = v(ib16) + 20*((v(op16) + v(on16))/2 - v(vcm))
rset16 set16 x16.control 1g

.control
save op8 on8 sp8 sn8 op16 on16 sp16 sn16
tran 0.2n 1060n
let d8 = v(op8) - v(on8)
let d16 = v(op16) - v(on16)
let s8 = v(sp8) - v(sn8)
let s16 = v(sp16) - v(sn16)
meas tran top8 find d8 at=560n
meas tran bottom8 find d8 at=880n
meas tran top16 find d16 at=560n
meas tran bottom16 find d16 at=880n
meas tran rp8 find d8 at=600n
meas tran rn8 find d8 at=920n
meas tran rp16 find d16 at=600n
meas tran rn16 find d16 at=920n
meas tran ob8 find d8 at=935n
meas tran oi8 find d8 at=995n
meas tran sb8 find s8 at=995n
meas tran si8 find s8 at=1055n
meas tran ob16 find d16 at=935n
meas tran oi16 find d16 at=995n
meas tran sb16 find s16 at=995n
meas tran si16 find s16 at=1055n
let residual8 = 100*max(abs(rp8), abs(rn8))/0.6
let residual16 = 100*max(abs(rp16), abs(rn16))/0.6
let residual_pct = max(residual8, residual16)
let r_out8 = (oi8 - ob8)/10u
let r_out16 = (oi16 - ob16)/10u
let r_sum8 = (si8 - sb8)/10u
let r_sum16 = (si16 - sb16)/10u
let r_out_ohm = max(r_out8, r_out16)
let r_sum_ohm = max(r_sum8, r_sum16)
meas tran sum_cm find v(sp8) at=1055n
print top8 bottom8 top16 bottom16 sum_cm
print residual_pct residual8 residual16 r_out_ohm r_sum_ohm
.endc
.end
