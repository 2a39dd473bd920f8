supply power over one running symbol at one length, gate-level sequencer
.param len=0
* lufdex/power.py puts each step of its ladder of solver options in place of this line.
.option reltol=1e-4 gmin=1e-10 klu
.param piece={50n*(1+len)}
.param clock_start=310n
.param tp0={clock_start + 0.5n + 4*piece}
.param tend={tp0 + (2+8)*(1+len)*piece + 1n}

* SUPPLY, CLOCK AND CONTROLS
* The clock starts once the supply is up, and reset is released a quarter period before the P0
* edge, four clock cycles later. The datasheet asks for 16 cycles so that the bins settle. With
* four, supply power moved by under 0.1 % at both lengths.
vdd vdd 0 pwl(0 0 0.3u {vdd})
* The clock tree's last buffer drives clk from the chip's digital supply, so its current stays
* out of the channel's supply.
vclkdd clkdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n {piece/2-0.2n} {piece})
xclkbuf clk clk_in clkdd 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 {tp0-piece/4} 0 {tp0-piece/4+1n} {vdd})
vlen len16 0 {len*vdd}
vbin0 bin0 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* INPUT: ONE 50 MV CARRIER AT BIN 1 THROUGH 1 KOHM A SIDE
* The carrier is delayed by the four reset cycles, so that it meets the measured symbol at the
* same phase as after 16 cycles.
vinp srcp 0 sin(0.65 0.025 {1/(8*(1+len)*piece)} {4*piece})
vinn srcn 0 sin(0.65 -0.025 {1/(8*(1+len)*piece)} {4*piece})
rinp srcp inp 1k
rinn srcn inn 1k

* SEQUENCER AT GATE LEVEL AND CHANNEL
.include ../build/seq/lufdex_seq_gates.spice
.include ../spice/lufdex_core.spice
xseq clk rst_n len16 bin0 low low low sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4
+ neg_q chop rst_int valid vdd 0 lufdex_seq_gates
xcore inp inn clk len16 sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop rst_int
+ low low low low high low low low low high outip outin outqp outqn vdd 0 lufdex_core
cl1 outip 0 0.5p
cl2 outin 0 0.5p
cl3 outqp 0 0.5p
cl4 outqn 0 0.5p
cv valid 0 10f

.control
* python3 -m lufdex.bench power sets the length here and runs the deck once a length.
set len = 0
save vdd vdd#branch valid vm_bias#branch vm_coeff#branch vm_mult#branch vm_integ#branch
alterparam len=$len
reset
let piece = 50e-9*(1 + $len)
let tp0 = 310.5e-9 + 4*piece
let t1 = tp0 + 10*(1 + $len)*piece
let tend = t1 + 1e-9
set tp0v = $&tp0
set t1v = $&t1
set tendv = $&tend
tran 1n $tendv 0 5n
let supply_w = -v(vdd)*vdd#branch
meas tran p_w avg supply_w from=$tp0v to=$t1v
let p_mw = p_w*1e3
echo "p_mw = $&p_mw"

* SHARES
* lufdex/power.py puts an ammeter in each block's supply.
foreach group bias coeff mult integ
  let share_w = v(vdd)*vm_{$group}#branch
  meas tran share avg share_w from=$tp0v to=$t1v
  let share_mw = share*1e3
  echo "p_{$group}_mw = $&share_mw"
end
.endc
.end
