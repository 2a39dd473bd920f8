lufdex_integ loop gain and supply current

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vdda vdda 0 {vdd}
xrct vdd vcm vss rppd w=1u l=54u b=0
xrcb vcm vss vss rppd w=1u l=46u b=0
xccm vcm vss cap_cmim w=30u l=30u
xrst vdd vcs vss rppd w=1u l=33u b=0
xrsb vcs vss vss rppd w=1u l=67u b=0
xccs vcs vss cap_cmim w=30u l=30u
vvss vss 0 0
* kit clock buffers on their own supply
vclkdd clkdd 0 {vdd}
vclk clk0_in 0 0
xclkbuf clk0 clk0_in clkdd 0 sg13g2_buf_4
vlow low 0 0
vhigh high 0 {vdd}

* DIFFERENTIAL LOOP, 8 POINTS
* The loop is opened between each summing node and its input gate by a Tian probe, driven
* in antiphase on the two sides so that only the differential loop is excited.
iib8 vdda ib8 10u
xota8 fp8 fn8 op8 on8 ctl8 ib8 vdda vss lufdex_integ_ota
xcmfb8 op8 on8 ctl8 ib8 vcm clk0 vdda vss lufdex_integ_cmfb
xfb8 sp8 sn8 op8 on8 low low vdda vss lufdex_integ_feedback
vtp8 fp8 sp8 dc 0 ac 1
vtn8 sn8 fn8 dc 0 ac 1
itp8 vss sp8 dc 0 ac 0
itn8 sn8 vss dc 0 ac 0
rsp8 sp8 vcs 10meg
rsn8 sn8 vcs 10meg
csp8 sp8 vss 100f
csn8 sn8 vss 100f
clp8 op8 vss 0.5p
cln8 on8 vss 0.5p
* The sense capacitors set no DC level for the control node, so a servo holds it through
* 1 GOhm, which is negligible above 10 kHz and over a short transient.
bset8 set8 vss v = v(ib8) + 20*((v(op8) + v(on8))/2 - v(vcm))
rset8 set8 ctl8 1g

* DIFFERENTIAL LOOP, 16 POINTS
iib16 vdda ib16 5u
xota16 fp16 fn16 op16 on16 ctl16 ib16 vdda vss lufdex_integ_ota
xcmfb16 op16 on16 ctl16 ib16 vcm clk0 vdda vss lufdex_integ_cmfb
xfb16 sp16 sn16 op16 on16 low high vdda vss lufdex_integ_feedback
vtp16 fp16 sp16 dc 0 ac 1
vtn16 sn16 fn16 dc 0 ac 1
itp16 vss sp16 dc 0 ac 0
itn16 sn16 vss dc 0 ac 0
rsp16 sp16 vcs 10meg
rsn16 sn16 vcs 10meg
csp16 sp16 vss 100f
csn16 sn16 vss 100f
clp16 op16 vss 0.5p
cln16 on16 vss 0.5p
bset16 set16 vss v = v(ib16) + 20*((v(op16) + v(on16))/2 - v(vcm))
rset16 set16 ctl16 1g

* COMMON-MODE LOOP, 8 AND 16 POINTS
* Opened at the control node, between the sense capacitors and the sink gates.
iibc8 vdda ibc8 10u
xotac8 sc8p sc8n oc8p oc8n gc8 ibc8 vdda vss lufdex_integ_ota
xcmfbc8 oc8p oc8n rc8 ibc8 vcm clk0 vdda vss lufdex_integ_cmfb
xfbc8 sc8p sc8n oc8p oc8n low low vdda vss lufdex_integ_feedback
vtc8 gc8 rc8 dc 0 ac 1
itc8 vss rc8 dc 0 ac 0
rsc8p sc8p vcs 10meg
rsc8n sc8n vcs 10meg
csc8p sc8p vss 100f
csc8n sc8n vss 100f
clc8p oc8p vss 0.5p
clc8n oc8n vss 0.5p
bsetc8 setc8 vss v = v(ibc8) + 20*((v(oc8p) + v(oc8n))/2 - v(vcm))
rsetc8 setc8 gc8 1g

iibc16 vdda ibc16 5u
xotac16 sc16p sc16n oc16p oc16n gc16 ibc16 vdda vss lufdex_integ_ota
xcmfbc16 oc16p oc16n rc16 ibc16 vcm clk0 vdda vss lufdex_integ_cmfb
xfbc16 sc16p sc16n oc16p oc16n low high vdda vss lufdex_integ_feedback
vtc16 gc16 rc16 dc 0 ac 1
itc16 vss rc16 dc 0 ac 0
rsc16p sc16p vcs 10meg
rsc16n sc16n vcs 10meg
csc16p sc16p vss 100f
csc16n sc16n vss 100f
clc16p oc16p vss 0.5p
clc16n oc16n vss 0.5p
bsetc16 setc16 vss v = v(ibc16) + 20*((v(oc16p) + v(oc16n))/2 - v(vcm))
rsetc16 setc16 gc16 1g

* SUPPLY CURRENT, WHOLE BLOCK WITH ITS CLOCK RUNNING
vdd8 vdd8 0 {vdd}
vclk8 clk8_in 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
xclkbuf8 clk8 clk8_in clkdd 0 sg13g2_buf_4
iidd8 vdd8 ibi8 10u
xint8 si8p si8n oi8p oi8n clk8 low low ibi8 vcm vdd8 vss lufdex_integ
rsi8p si8p vcs 10meg
rsi8n si8n vcs 10meg
csi8p si8p vss 100f
csi8n si8n vss 100f
cli8p oi8p vss 0.5p
cli8n oi8n vss 0.5p
bseti8 seti8 vss v = v(ibi8) + 20*((v(oi8p) + v(oi8n))/2 - v(vcm))
rseti8 seti8 xint8.control 1g

vdd16 vdd16 0 {vdd}
vclk16 clk16_in 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
xclkbuf16 clk16 clk16_in clkdd 0 sg13g2_buf_4
iidd16 vdd16 ibi16 5u
xint16 si16p si16n oi16p oi16n clk16 low high ibi16 vcm vdd16 vss lufdex_integ
rsi16p si16p vcs 10meg
rsi16n si16n vcs 10meg
csi16p si16p vss 100f
csi16n si16n vss 100f
cli16p oi16p vss 0.5p
cli16n oi16n vss 0.5p
bseti16 seti16 vss v = v(ibi16) + 20*((v(oi16p) + v(oi16n))/2 - v(vcm))
rseti16 seti16 xint16.control 1g

.control
save i(vdd8) i(vdd16) ibi8
tran 0.2n 400n
meas tran idd8 avg i(vdd8) from=200n to=400n
meas tran idd16 avg i(vdd16) from=200n to=400n
meas tran ib_pin_v avg v(ibi8) from=200n to=400n
let idd8_ua = -idd8*1e6
let idd16_ua = -idd16*1e6
print idd8_ua idd16_ua

save fp8 sp8 op8 i(vtp8) fp16 sp16 op16 i(vtp16) gc8 rc8 i(vtc8) gc16 rc16 i(vtc16)
ac dec 40 10k 10g
let tv8 = -v(sp8)/v(fp8)
let tv16 = -v(sp16)/v(fp16)
let tvc8 = -v(rc8)/v(gc8)
let tvc16 = -v(rc16)/v(gc16)
meas ac gain_low find vdb(op8) at=10k
meas ac gate_low find vdb(fp8) at=10k

alter vtp8 acmag=0
alter vtn8 acmag=0
alter vtp16 acmag=0
alter vtn16 acmag=0
alter vtc8 acmag=0
alter vtc16 acmag=0
alter itp8 acmag=1
alter itn8 acmag=1
alter itp16 acmag=1
alter itn16 acmag=1
alter itc8 acmag=1
alter itc16 acmag=1
ac dec 40 10k 10g
let ti8 = -(1 + i(vtp8))/i(vtp8)
let ti16 = -(1 + i(vtp16))/i(vtp16)
let tic8 = -(1 + i(vtc8))/i(vtc8)
let tic16 = -(1 + i(vtc16))/i(vtc16)
let t8 = (ac1.tv8*ti8 - 1)/(ac1.tv8 + ti8 + 2)
let t16 = (ac1.tv16*ti16 - 1)/(ac1.tv16 + ti16 + 2)
let tc8 = (ac1.tvc8*tic8 - 1)/(ac1.tvc8 + tic8 + 2)
let tc16 = (ac1.tvc16*tic16 - 1)/(ac1.tvc16 + tic16 + 2)
let m8 = db(t8)
let m16 = db(t16)
let mc8 = db(tc8)
let mc16 = db(tc16)
let p8 = 180*cph(t8)/pi
let p16 = 180*cph(t16)/pi
let pc8 = 180*cph(tc8)/pi
let pc16 = 180*cph(tc16)/pi
meas ac ugf8 when m8=0 fall=last
meas ac ugf16 when m16=0 fall=last
meas ac ugfc8 when mc8=0 fall=last
meas ac ugfc16 when mc16=0 fall=last
meas ac ph8 find p8 when m8=0 fall=last
meas ac ph16 find p16 when m16=0 fall=last
meas ac phc8 find pc8 when mc8=0 fall=last
meas ac phc16 find pc16 when mc16=0 fall=last
let ota_pm8_deg = 180 + ph8
let ota_pm16_deg = 180 + ph16
let ota_pm_deg = (ota_pm8_deg + ota_pm16_deg - abs(ota_pm8_deg - ota_pm16_deg))/2
let cm_pm_deg = (360 + phc8 + phc16 - abs(phc8 - phc16))/2
let dc_gain_db = ac1.gain_low - ac1.gate_low
let ugf_mhz = ugf8/1e6
let ugf16_mhz = ugf16/1e6
print ota_pm_deg ota_pm8_deg ota_pm16_deg ugf_mhz ugf16_mhz dc_gain_db cm_pm_deg
.endc
.end
