lufdex_mult_cell output settling after a full-scale coefficient step and a chop toggle, 8 points
.include ../spice/lufdex_mult.spice
.include ../spice/lufdex_mult_cmamp.spice
.include ../spice/lufdex_bias.spice
.include ../spice/lufdex_integ.spice

* gmin at 1e-10, as in the channel decks: clk edges otherwise risk 'timestep too small'.
.option gmin=1e-10
.param piece=50n edge=100p lag=0.2n vd=0.3 a=0.06 rline=4k
.param trel={10n + 20*piece}

* SUPPLY AND CLOCK
* The supply ramps from 0 V, as in the channel runs, because the integrator's CMFB control
* node has no DC path for an operating point.
vdd vdd 0 pwl(0 0 0.3u {vdd})
* kit clock buffer on its own supply
vclkdd clkdd 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n {piece/2-1n} {piece})
xclkbuf clk clk_in clkdd 0 sg13g2_buf_4
vlen len16 0 0

* BIAS
* The unused outputs of the bias cell feed diodes like the inputs of their blocks.
xbias len16 ib_mult ib_spare1 ib_spare2 ib_integ ib_spare3 it_mult it_spare vcm_sum vcm_out vdd 0 lufdex_bias
xload1 ib_spare1 ib_spare1 0 0 sg13_lv_nmos w=10u l=1u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u
xload2 ib_spare2 ib_spare2 0 0 sg13_lv_nmos w=10u l=1u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u
xload3 ib_spare3 ib_spare3 0 0 sg13_lv_nmos w=10u l=1u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u
xload4 it_spare it_spare 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SIGNAL
* A constant 0.3 V differential, the largest the input takes, through 1 kohm per side.
vinp srcp 0 {0.65+vd/2}
vinn srcn 0 {0.65-vd/2}
rinp srcp inp 1k
rinn srcn inn 1k

* COEFFICIENT LINES
* The line level comes from a replica quad device at the quad's current, decoupled as the
* string taps are in lufdex_coeff. Each line steps by a/2 with the 1 ns edge of the mux, through
* the follower's 1/gm onto the run of the line. 4 kohm, its value at slow_cold (3 kohm at tt),
* is used at every corner. The coefficient is zero while the integrator is in reset and goes to
* full scale on the clock edge that releases it, as at the first useful piece of a symbol. Chop
* then reverses the line on the next falling edge.
vrs rs 0 0.25
irep vdd vc 3.5u
xrep vc vc rs 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcvc vc 0 cap_cmim w=30u l=30u
vstep_p cp_src vc pwl(0 0 {trel+lag} 0 {trel+lag+1n} {a/2} {trel+piece/2+lag} {a/2}
+ {trel+piece/2+lag+1n} {-a/2})
vstep_n cn_src vc pwl(0 0 {trel+lag} 0 {trel+lag+1n} {-a/2} {trel+piece/2+lag} {-a/2}
+ {trel+piece/2+lag+1n} {a/2})
rcp cp_src cp {rline}
rcn cn_src cn {rline}
ccp cp 0 50f $ line run from lufdex_coeff
ccn cn 0 50f

* SEQUENCER LINES
* 100 ps edges, 0.2 ns after the clock, as the bridges of the channel runs drive them.
vrst rst 0 pwl(0 {vdd} {trel+lag} {vdd} {trel+lag+edge} 0)
vchop chop 0 pulse(0 {vdd} {10n+piece/2+lag} {edge} {edge} {piece-edge} {2*piece})
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* MULTIPLIER AND INTEGRATOR
* The ammeters sit between the cell and the integrator's summing nodes.
xmult inp inn cp cn chop trim0 trim1 trim2 trim3 trim4 len16 ib_mult it_mult vcm_sum outp outn vdd 0 lufdex_mult
vamp outp sump 0
vamn outn sumn 0
xinteg sump sumn outip outin clk rst len16 ib_integ vcm_out vdd 0 lufdex_integ
cl1 outip 0 0.5p
cl2 outin 0 0.5p

.control
save i(vamp) i(vamn)
let trel = 10e-9 + 20*50e-9
let tend = trel + 50e-9
set tendv = $&tend
tran 0.5n $tendv 0.8u

* SETTLING
* The window opens 7 ns after the middle of the line source's edge: the 10 ns guard less
* the clock-to-quad delay of 3 ns at slow_cold. The settled current is read over the last
* 5 ns before the chop edge, and the current still missing after the window opens is
* integrated as a share of the charge of a full-scale 50 ns piece.
let idiff = i(vamp) - i(vamn)
let t0 = trel + 0.7e-9
let topen = t0 + 7e-9
let f1 = trel + 19e-9
let f2 = trel + 24e-9
meas tran final avg idiff from=$&f1 to=$&f2
let miss = abs(idiff - final)
meas tran late integ miss from=$&topen to=$&f2
let late_charge_pct = 100*late/(abs(final)*50e-9)
let band = 0.01*abs(final)
let err = miss - band
meas tran tstep when err=0 cross=last from=$&t0 to=$&f2
let step_settle_ns = (tstep - t0)*1e9

* The chop edge reverses both the lines and the swap, so the current should not move.
let tchop = trel + 25.7e-9
let g1 = trel + 44e-9
let g2 = trel + 49e-9
meas tran final2 avg idiff from=$&g1 to=$&g2
let err2 = abs(idiff - final2) - band
meas tran tchopped when err2=0 cross=last from=$&tchop to=$&g2
let chop_settle_ns = (tchopped - tchop)*1e9
let fullscale_ua = abs(final)*1e6
let chop_match_pct = 100*abs(final2 - final)/abs(final)
print late_charge_pct step_settle_ns chop_settle_ns fullscale_ua chop_match_pct
.endc

.end
