lufdex_integ common-mode start-up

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

* 8 POINTS, RESET HELD
* kit clock buffer on its own supply
vclkdd clkdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
xclkbuf clk clk_in clkdd 0 sg13g2_buf_4
iib vdd ib 10u
x1 sp sn op on clk high low ib vcm vdd vss lufdex_integ
rsp sp vcs 10meg
rsn sn vcs 10meg
csp sp vss 100f
csn sn vss 100f
clp op vss 0.5p
cln on vss 0.5p

* Every sense and sampling capacitor starts with both plates at the same voltage. The outputs
* start at their target so that the 10 MOhm stand-ins, which hold the summing nodes far more
* weakly than the multiplier, see no net step through C_I.
.ic v(op)={0.46*vdd} v(on)={0.46*vdd} v(x1.control)={0.46*vdd}
+ v(x1.xcmfb.upperp)={0.46*vdd} v(x1.xcmfb.lowerp)={0.46*vdd}
+ v(x1.xcmfb.uppern)={0.46*vdd} v(x1.xcmfb.lowern)={0.46*vdd}
+ v(sp)={0.67*vdd} v(sn)={0.67*vdd}

.control
save op on sp x1.control vcm
tran 0.2n 3u
let cm = (v(op) + v(on))/2
meas tran final avg cm from=2.5u to=3u
let error = abs(cm - final)
meas tran settled when error=5m cross=last
let cmfb_cycles = ceil(settled/50n)
meas tran cm_start find cm at=60n
meas tran sum_end find v(sp) at=3u
print final cm_start sum_end cmfb_cycles
.endc
.end
