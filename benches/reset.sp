integrator reset from both ends of full scale, both lengths
.param len=0
* The channel runs' options (lufdex/channel.py), with gmin at 1e-10 as in the power deck.
.option method=trap xmu=0.45 reltol=1e-3 chgtol=3e-14 gmin=1e-10 klu
.param piece={50n*(1+len)} nup={6*(1+len)} vd=0.13 edge=100p lag=0.2n
.param trel={10.1n + 6*(2-len)*50n + 10*piece}
.param tr1={trel + nup*piece}
.param tb={tr1 + 2*piece}
.param tr2={tb + nup*piece}
.param tend={tr2 + 60n}

* SUPPLY, CLOCK AND INPUT
* The coefficient is held at full scale with a DC input until the integrators pass 0.3 V (at
* vd = 0.12 V slow_cold stopped at 0.298 V, short of full scale), then
* reset is asserted and the coefficient goes to zero on the same clock edge, as the sequencer does.
vdd vdd 0 pwl(0 0 0.3u {vdd})
* kit clock buffer on its own supply
vclkdd clkdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 10n 0.2n 0.2n {piece/2-0.2n} {piece})
xclkbuf clk clk_in clkdd 0 sg13g2_buf_4
vlen len16 0 {len*vdd}
vinp srcp 0 pwl(0 {0.65+vd/2} {tb-piece} {0.65+vd/2} {tb-piece+1n} {0.65-vd/2})
vinn srcn 0 pwl(0 {0.65-vd/2} {tb-piece} {0.65-vd/2} {tb-piece+1n} {0.65+vd/2})
rinp srcp inp 1k
rinn srcn inn 1k

* SEQUENCER OUTPUTS
* Driven as the bridges of the channel runs drive them: 100 ps edges, 0.2 ns after the clock.
vfs fs 0 pwl(0 0 {trel+lag} 0 {trel+lag+edge} {vdd} {tr1+lag} {vdd} {tr1+lag+edge} 0
+ {tb+lag} 0 {tb+lag+edge} {vdd} {tr2+lag} {vdd} {tr2+lag+edge} 0)
vzero zero 0 pwl(0 {vdd} {trel+lag} {vdd} {trel+lag+edge} 0 {tr1+lag} 0 {tr1+lag+edge} {vdd}
+ {tb+lag} {vdd} {tb+lag+edge} 0 {tr2+lag} 0 {tr2+lag+edge} {vdd})
vchop chop 0 pulse(0 {vdd} {10.1n+piece/2+lag} {edge} {edge} {piece-edge} {2*piece})
vlow low 0 0
vhigh high 0 {vdd}

* CHANNEL
.include ../spice/lufdex_core.spice
xcore inp inn clk len16 fs low low low zero low fs low low low zero low chop zero
+ low low low low high low low low low high outip outin outqp outqn vdd 0 lufdex_core
cl1 outip 0 0.5p
cl2 outin 0 0.5p
cl3 outqp 0 0.5p
cl4 outqn 0 0.5p

.control
save outip outin outqp outqn
foreach len 0 1
  alterparam len=$len
  reset
  let piece = 50e-9*(1 + $len)
  let nup = 6*(1 + $len)
  let trel = 10.1e-9 + 6*(2 - $len)*50e-9 + 10*piece
  let tr1 = trel + nup*piece + 0.2e-9
  let tr2 = tr1 + (2 + nup)*piece
  let tend = tr2 + 60e-9
  let t40p = tr1 + 40e-9
  let t40n = tr2 + 40e-9
  set tr1v = $&tr1
  set tr2v = $&tr2
  set t40pv = $&t40p
  set t40nv = $&t40n
  set tendv = $&tend
  tran 1n $tendv

  let di = v(outip) - v(outin)
  let dq = v(outqp) - v(outqn)
  meas tran start_pos_i find di at=$tr1v
  meas tran start_pos_q find dq at=$tr1v
  meas tran start_neg_i find di at=$tr2v
  meas tran start_neg_q find dq at=$tr2v
  meas tran res_pos_i find di at=$t40pv
  meas tran res_pos_q find dq at=$t40pv
  meas tran res_neg_i find di at=$t40nv
  meas tran res_neg_q find dq at=$t40nv
  let r1 = 100*abs(res_pos_i)/0.6
  let r2 = 100*abs(res_pos_q)/0.6
  let r3 = 100*abs(res_neg_i)/0.6
  let r4 = 100*abs(res_neg_q)/0.6
  echo "residual_pct = $&r1"
  echo "residual_pct = $&r2"
  echo "residual_pct = $&r3"
  echo "residual_pct = $&r4"
  echo "start_v = $&start_pos_i"
  echo "start_v = $&start_neg_i"

  * SWITCH RESISTANCES
  * The run ends 60 ns into the last reset, so the devices' own conductances give each
  * transmission gate's resistance at its node voltages.
  let gout = @n.xcore.xinteg_i.xfeedback.xrso1.nsg13_lv_nmos[gds] + @n.xcore.xinteg_i.xfeedback.xrso2.nsg13_lv_pmos[gds]
  let gsum = @n.xcore.xinteg_i.xfeedback.xrss1.nsg13_lv_nmos[gds] + @n.xcore.xinteg_i.xfeedback.xrss2.nsg13_lv_pmos[gds]
  let rout = 1/gout
  let rsum = 1/gsum
  echo "r_out_ohm = $&rout"
  echo "r_sum_ohm = $&rsum"
end
.endc
.end
