channel loop gains and headroom at both lengths
.include ../spice/lufdex_mult.spice
.param len=0
* Every ac analysis solves the operating point again, through gmin or source stepping, on a
* netlist that holds the drawn cell's extraction twice. KLU, which the project's options leave
* out for the sake of .noise, cut the run at tt from 24 to 5 minutes with the same figures.
.option klu

* SUPPLY, INPUT AND STATIC CONTROLS
* The coefficients sit at full scale with chop low, and the CMFB clock is stopped in one phase.
vdd vdd 0 {vdd}
vlen len16 0 {len*vdd}
vlow low 0 0
vhigh high 0 {vdd}
vsrc src 0 0.65
rinp src inp 1k
rinn src inn 1k
vclk clk_in 0 0
xclkbuf clk clk_in vdd 0 sg13g2_buf_4

* BIAS
xbias len16 ib_mi ib_mq ib_c ib_oi ib_oq it_i it_q vcm_sum vcm_out vdd 0 lufdex_bias

* COEFFICIENTS, LEVEL LOOP OPENED
* The coefficient generator is built from its two cells, with the probe between the level
* amplifier and the injector's gate.
xcoeff high low low low low low high low low low low low low len16 ib_c ci_p ci_n cq_p cq_n
+ coeff_pbias replica_drain level_gate vdd 0 lufdex_coeff_lines
xlevel level replica_drain ib_c coeff_pbias vdd 0 lufdex_coeff_level
vtl level_gate level dc 0 ac 0
itl 0 level dc 0 ac 0

* I PATH, OPENED
* The multiplier and the integrator are built from their own subcells so that each loop can be
* opened by a Tian probe (series voltage source vt, shunt current source it) at a gate node.
xmi_cell inp inn ci_p ci_n low low low low low high len16 ib_mi it_i sip sin cmi glc vdd 0 lufdex_mult_cell
xmi_amp cmi vcm_sum gla ib_mi vdd 0 lufdex_mult_cmamp
vtm glc gla dc 0 ac 0
itm 0 gla dc 0 ac 0

xota fp fn op on ctl ib_oi vdd 0 lufdex_integ_ota
vtp fp sip dc 0 ac 0
vtn sin fn dc 0 ac 0
itp 0 sip dc 0 ac 0
itn sin 0 dc 0 ac 0
xcmfb op on ctlr ib_oi vcm_out clk vdd 0 lufdex_integ_cmfb
vtc ctl ctlr dc 0 ac 0
itc 0 ctlr dc 0 ac 0
xfb sip sin op on low len16 vdd 0 lufdex_integ_feedback
cwsp sip 0 20f
cwsn sin 0 20f
clop op 0 0.5p
clon on 0 0.5p

* Q PATH, WHOLE
xmq inp inn cq_p cq_n low low low low low high len16 ib_mq it_q vcm_sum sqp sqn vdd 0 lufdex_mult
xiq sqp sqn oqp oqn clk low len16 ib_oq vcm_out vdd 0 lufdex_integ
cwqp sqp 0 20f
cwqn sqn 0 20f
cloqp oqp 0 0.5p
cloqn oqn 0 0.5p

* MULTIPLIER REPLICAS
* Copies of the Q multiplier's probed devices (tail, input, fold source, fold cascode, sink,
* quad and load), each held at the cell's own terminal voltages by ideal sources, give the
* V_DSAT of the headroom margins. Their sizes must follow lufdex_mult_cell.
XRMT1 rmt1_d rmt1_g 0 0 sg13_lv_nmos w=9u l=1u ng=9 as=1.7p ad=1.7p ps=13.4u pd=13.4u
ermt1_d rmt1_d 0 xmq.xcell.tp 0 1
ermt1_g rmt1_g 0 ib_mq 0 1
XRM1 rm1_d rm1_g rm1_s 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
erm1_d rm1_d 0 xmq.xcell.fp 0 1
erm1_g rm1_g 0 inp 0 1
erm1_s rm1_s 0 xmq.xcell.tp 0 1
XRMF1 rmf1_d rmf1_g vdd vdd sg13_lv_pmos w=34u l=1u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
ermf1_d rmf1_d 0 xmq.xcell.fp 0 1
ermf1_g rmf1_g 0 xmq.xcell.pb 0 1
XRMK1 rmk1_d rmk1_g rmk1_s rmk1_s sg13_lv_pmos w=8u l=0.5u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
ermk1_d rmk1_d 0 xmq.xcell.sp 0 1
ermk1_g rmk1_g 0 xmq.xcell.pc 0 1
ermk1_s rmk1_s 0 xmq.xcell.fp 0 1
XRMS1 rms1_d rms1_g 0 0 sg13_lv_nmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
erms1_d rms1_d 0 xmq.xcell.sp 0 1
erms1_g rms1_g 0 ib_mq 0 1
XRQ1 rq1_d rq1_g rq1_s 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
erq1_d rq1_d 0 xmq.xcell.qa 0 1
erq1_g rq1_g 0 cq_p 0 1
erq1_s rq1_s 0 xmq.xcell.sp 0 1
XRML1 rml1_d rml1_g vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
erml1_d rml1_d 0 xmq.xcell.qa 0 1
erml1_g rml1_g 0 xmq.gl 0 1

* OPERATING-POINT AIDS
* An integrator has no DC operating point of its own, and the stopped switched-capacitor loop
* leaves its control node floating. 10 Mohm across each C_I sets the differential (its pole is
* near 8 kHz, far below the crossings), and a servo through 1 Gohm and 1 GH sets each control
* node without closing a second loop at the analysed frequencies.
rdp op sip 10meg
rdn on sin 10meg
bserv serv 0 v = v(ib_oi) + 20*((v(op) + v(on))/2 - v(vcm_out))
rserv serv serv_r 1g
lserv serv_r ctl 1g
rdqp oqp sqp 10meg
rdqn oqn sqn 10meg
bservq servq 0 v = v(ib_oq) + 20*((v(oqp) + v(oqn))/2 - v(vcm_out))
rservq servq servq_r 1g
lservq servq_r xiq.control 1g
* Starting guesses from the typical corner, without which the operating point at slow_cold
* fell back to a transient search that took minutes.
.nodeset v(xbias.vbp)=0.52 v(xbias.vbn)=0.47 v(xcoeff.vc)=0.55 v(xcoeff.mid)=0.13
.nodeset v(sip)=0.81 v(sin)=0.81 v(op)=0.55 v(on)=0.55 v(ctl)=0.35 v(ctlr)=0.35
.nodeset v(glc)=0.76 v(gla)=0.76 v(cmi)=0.81 v(xmi_cell.sp)=0.25 v(xmi_cell.sn)=0.25
.nodeset v(sqp)=0.81 v(sqn)=0.81 v(oqp)=0.55 v(oqn)=0.55 v(xiq.control)=0.35
.nodeset v(xmq.gl)=0.76 v(xmq.cm)=0.81 v(xmq.xcell.sp)=0.25 v(xmq.xcell.sn)=0.25


.control
foreach len 0 1
  alterparam len=$len
  reset

  * HEADROOM
  op
  * The multiplier's margins are net voltages against V_DSAT of the replica devices at the
  * same bias, because an extracted cell renumbers its devices and a device probe would fail.
  let m_mult = vector(7)
  let m_mult[0] = v(xmq.xcell.tp) - @n.xrmt1.nsg13_lv_nmos[vdss]
  let m_mult[1] = v(xmq.xcell.fp) - v(xmq.xcell.tp) - @n.xrm1.nsg13_lv_nmos[vdss]
  let m_mult[2] = v(vdd) - v(xmq.xcell.fp) - @n.xrmf1.nsg13_lv_pmos[vdss]
  let m_mult[3] = v(xmq.xcell.fp) - v(xmq.xcell.sp) - @n.xrmk1.nsg13_lv_pmos[vdss]
  let m_mult[4] = v(xmq.xcell.sp) - @n.xrms1.nsg13_lv_nmos[vdss]
  let m_mult[5] = v(xmq.xcell.qa) - v(xmq.xcell.sp) - @n.xrq1.nsg13_lv_nmos[vdss]
  let m_mult[6] = v(vdd) - v(xmq.xcell.qa) - @n.xrml1.nsg13_lv_pmos[vdss]
  let m_ota = vector(6)
  let m_ota[0] = @n.xiq.xamplifier.xmt.nsg13_lv_nmos[vds] - @n.xiq.xamplifier.xmt.nsg13_lv_nmos[vdss]
  let m_ota[1] = @n.xiq.xamplifier.xm1.nsg13_lv_nmos[vds] - @n.xiq.xamplifier.xm1.nsg13_lv_nmos[vdss]
  let m_ota[2] = @n.xiq.xamplifier.xmp1.nsg13_lv_pmos[vds] - @n.xiq.xamplifier.xmp1.nsg13_lv_pmos[vdss]
  let m_ota[3] = @n.xiq.xamplifier.xmc1.nsg13_lv_pmos[vds] - @n.xiq.xamplifier.xmc1.nsg13_lv_pmos[vdss]
  let m_ota[4] = @n.xiq.xamplifier.xmn1.nsg13_lv_nmos[vds] - @n.xiq.xamplifier.xmn1.nsg13_lv_nmos[vdss]
  let m_ota[5] = @n.xiq.xamplifier.xms1.nsg13_lv_nmos[vds] - @n.xiq.xamplifier.xms1.nsg13_lv_nmos[vdss]
  let m_coeff = vector(7)
  let m_coeff[0] = @n.xcoeff.xmfqp0.nsg13_lv_pmos[vds] - @n.xcoeff.xmfqp0.nsg13_lv_pmos[vdss]
  let m_coeff[1] = @n.xcoeff.xmfqp1.nsg13_lv_pmos[vds] - @n.xcoeff.xmfqp1.nsg13_lv_pmos[vdss]
  let m_coeff[2] = @n.xcoeff.xmr2.nsg13_lv_nmos[vds] - @n.xcoeff.xmr2.nsg13_lv_nmos[vdss]
  let m_coeff[3] = @n.xcoeff.xmk0.nsg13_lv_nmos[vds] - @n.xcoeff.xmk0.nsg13_lv_nmos[vdss]
  let m_coeff[4] = @n.xcoeff.xmx0.nsg13_lv_pmos[vds] - @n.xcoeff.xmx0.nsg13_lv_pmos[vdss]
  let m_coeff[5] = @n.xlevel.xmk1.nsg13_lv_nmos[vds] - @n.xlevel.xmk1.nsg13_lv_nmos[vdss]
  let m_coeff[6] = @n.xlevel.xmk2.nsg13_lv_nmos[vds] - @n.xlevel.xmk2.nsg13_lv_nmos[vdss]
  let m_bias = vector(8)
  let m_bias[0] = @n.xbias.xmn2.nsg13_lv_nmos[vds] - @n.xbias.xmn2.nsg13_lv_nmos[vdss]
  let m_bias[1] = @n.xbias.xmp2.nsg13_lv_pmos[vds] - @n.xbias.xmp2.nsg13_lv_pmos[vdss]
  let m_bias[2] = @n.xbias.xmo5a.nsg13_lv_pmos[vds] - @n.xbias.xmo5a.nsg13_lv_pmos[vdss]
  let m_bias[3] = @n.xbias.xmo2a.nsg13_lv_pmos[vds] - @n.xbias.xmo2a.nsg13_lv_pmos[vdss]
  let m_bias[4] = @n.xbias.xmr1.nsg13_lv_pmos[vds] - @n.xbias.xmr1.nsg13_lv_pmos[vdss]
  let m_bias[5] = @n.xbias.xmr2.nsg13_lv_pmos[vds] - @n.xbias.xmr2.nsg13_lv_pmos[vdss]
  let m_bias[6] = @n.xbias.xmrt1.nsg13_lv_pmos[vds] - @n.xbias.xmrt1.nsg13_lv_pmos[vdss]
  let m_bias[7] = @n.xbias.xmrbm.nsg13_lv_nmos[vds] - @n.xbias.xmrbm.nsg13_lv_nmos[vdss]
  let headroom_mult_v = minimum(m_mult)
  let headroom_ota_v = minimum(m_ota)
  let headroom_coeff_v = minimum(m_coeff)
  let headroom_bias_v = minimum(m_bias)
  let vcm_sum_v = v(vcm_sum)
  let vcm_out_v = v(vcm_out)
  let sum_cm_v = (v(sqp) + v(sqn))/2
  let out_cm_v = (v(oqp) + v(oqn))/2
  echo "headroom_mult_v = $&headroom_mult_v"
  echo "headroom_ota_v = $&headroom_ota_v"
  echo "headroom_coeff_v = $&headroom_coeff_v"
  echo "headroom_bias_v = $&headroom_bias_v"
  echo "vcm_sum_v = $&vcm_sum_v"
  echo "vcm_out_v = $&vcm_out_v"
  echo "sum_cm_v = $&sum_cm_v"
  echo "out_cm_v = $&out_cm_v"

  * LOOP GAINS
  * One loop is excited at a time, first by its series voltage sources, then by its shunt
  * current sources, and the two runs are combined by Tian's formula.
  foreach loop 1 2 3 4
    if $loop = 1
      alter vtp acmag=1
      alter vtn acmag=1
    end
    if $loop = 2
      alter vtc acmag=1
    end
    if $loop = 3
      alter vtm acmag=1
    end
    if $loop = 4
      alter vtl acmag=1
    end
    ac dec 40 100k 10g
    if $loop = 1
      let tv = -v(sip)/v(fp)
    end
    if $loop = 2
      let tv = -v(ctlr)/v(ctl)
    end
    if $loop = 3
      let tv = -v(gla)/v(glc)
    end
    if $loop = 4
      let tv = -v(level)/v(level_gate)
    end
    set plot_v = $curplot
    alter vtp acmag=0
    alter vtn acmag=0
    alter vtc acmag=0
    alter vtm acmag=0
    alter vtl acmag=0

    if $loop = 1
      alter itp acmag=1
      alter itn acmag=1
    end
    if $loop = 2
      alter itc acmag=1
    end
    if $loop = 3
      alter itm acmag=1
    end
    if $loop = 4
      alter itl acmag=1
    end
    ac dec 40 100k 10g
    if $loop = 1
      let ti = -(1 + i(vtp))/i(vtp)
    end
    if $loop = 2
      let ti = -(1 + i(vtc))/i(vtc)
    end
    if $loop = 3
      let ti = -(1 + i(vtm))/i(vtm)
    end
    if $loop = 4
      let ti = -(1 + i(vtl))/i(vtl)
    end
    alter itp acmag=0
    alter itn acmag=0
    alter itc acmag=0
    alter itm acmag=0
    alter itl acmag=0

    * The unwrapped phase is moved by whole turns so that it starts in (-180, 180] at 100 kHz.
    let t = ({$plot_v}.tv*ti - 1)/({$plot_v}.tv + ti + 2)
    let g = db(t)
    let p = 180*cph(t)/pi
    let p0 = 180*ph(t[0])/pi
    let p = p - p[0] + p0
    echo "raw start $loop $&p0"
    meas ac ugf when g=0 fall=last
    meas ac ph find p when g=0 fall=last
    meas ac low_db find g at=100k
    let pm = 180 + ph
    let ugf_mhz = ugf/1e6
    if $loop = 1
      echo "ota_pm_deg = $&pm"
      echo "ota_ugf_mhz = $&ugf_mhz"
      echo "ota_loop_100khz_db = $&low_db"
    end
    if $loop = 2
      echo "cm_pm_deg = $&pm"
      echo "cmfb_pm_deg = $&pm"
      echo "cmfb_ugf_mhz = $&ugf_mhz"
    end
    if $loop = 3
      echo "cm_pm_deg = $&pm"
      echo "sum_cm_pm_deg = $&pm"
      echo "sum_cm_ugf_mhz = $&ugf_mhz"
    end
    if $loop = 4
      set level_pm_{$len} = "$&pm"
      if $len = 0
        echo "level_pm8_deg = $&pm"
      else
        echo "level_pm16_deg = $&pm"
      end
      echo "level_ugf_mhz = $&ugf_mhz"
      echo "level_loop_100khz_db = $&low_db"
    end
    wrdata stab_{$len}_{$loop}.txt g p
  end
end

* WORSE LENGTH OF THE LEVEL LOOP
let level_pm = vector(2)
let level_pm[0] = $level_pm_0
let level_pm[1] = $level_pm_1
let level_pm_deg = vecmin(level_pm)
echo "level_pm_deg = $&level_pm_deg"
.endc
.end
