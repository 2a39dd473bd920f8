lufdex_mult coefficient steps and chop at 8 points
.include ../spice/lufdex_mult.spice

* SUPPLIES AND REFERENCES
vdd8 vdd8 0 {vdd}
vddref vddref 0 {vdd}
xrtop vddref vcm 0 rppd w=0.5u l=127u b=0
xrbot vcm 0 0 rppd w=0.5u l=258u b=0
xcvcm vcm 0 cap_cmim w=10u l=10u
iib8 vdd8 ib8 10u
iit8 vdd8 it8 1u

* COEFFICIENT LINES
* Pieces of 50 ns from 100 ns carry 1, 0.707, 0, -0.383, -0.924, 0.383, -1, 1.
* The sign flips with chop in the middle of every piece, as the sequencer drives it.
vcoef coef 0 pwl(0n 0 100n 0 101n 1 125n 1 126n -1 150n -1 151n -0.707 175n -0.707 176n 0.707
+ 200n 0.707 201n 0 250n 0 251n 0.383 275n 0.383 276n -0.383 300n -0.383 301n -0.924 325n -0.924
+ 326n 0.924 350n 0.924 351n -0.383 375n -0.383 376n 0.383 400n 0.383 401n -1 425n -1 426n 1
+ 450n 1 451n -1 475n -1 476n 1)
vrs8 rs8 0 0.25
irep8 vddref vc8 3.5u
xrep8 vc8 vc8 rs8 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
bcp8 cpd 0 v=v(vc8)+0.03*v(coef)
bcn8 cnd 0 v=v(vc8)-0.03*v(coef)
rcp cpd cp8 10k
rcn cnd cn8 10k
ccpw cp8 0 50f $ line wire
ccnw cn8 0 50f $ line wire

* CHOP, TOGGLING AT MID-PIECE
vchop chop 0 pulse(0 {vdd} 125n 100p 100p 49.9n 100n)

* SIGNAL, CONSTANT +0.1 V DIFFERENTIAL
bip sigp 0 v=0.65+0.05
bin sign 0 v=0.65-0.05
rip sigp inp 1k
rin sign inn 1k

* STATIC CONTROLS, TRIM CODE 16
vlen8 l8 0 0
vt0 tr0 0 0
vt1 tr1 0 0
vt2 tr2 0 0
vt3 tr3 0 0
vt4 tr4 0 {vdd}

* MULTIPLIER WITH INTEGRATOR STAND-IN
* The ammeter is the integrator's virtual short, and each summing node sees C_I to the held output common mode.
vam8 outp8 outn8 0
xcip outp8 0 cap_cmim w=36.5u l=36.5u
xcin outn8 0 cap_cmim w=36.5u l=36.5u
x8 inp inn cp8 cn8 chop tr0 tr1 tr2 tr3 tr4 l8 ib8 it8 vcm outp8 outn8 vdd8 0 lufdex_mult

.control
save i(vam8) i(vdd8) v(outp8) v(outn8)
tran 0.05n 500n
let idt = -2*i(vam8)
meas tran fullscale avg idt from=120n to=125n
let fs = abs(fullscale)
let settle_worst = 0
let glitch_worst = 0
let glitch_net = 0
let ts = 100e-9
foreach state id_p1a_ua id_p1b_ua id_p2a_ua id_p2b_ua id_p3a_ua id_p3b_ua id_p4a_ua id_p4b_ua id_p5a_ua id_p5b_ua id_p6a_ua id_p6b_ua id_p7a_ua id_p7b_ua id_p8a_ua id_p8b_ua
  let t1 = ts+20e-9
  let t2 = ts+25e-9
  let t3 = ts+10e-9
  meas tran settled avg idt from=$&t1 to=$&t2
  meas tran early find idt at=$&t3
  meas tran charge integ idt from=$&ts to=$&t2
  let $state = settled*1e6
  print $state
  let err = 100*abs(early-settled)/fs
  let settle_worst = (err+settle_worst+abs(err-settle_worst))/2
  let q = (charge-settled*25e-9)*1e15
  let glitch_worst = (abs(q)+glitch_worst+abs(abs(q)-glitch_worst))/2
  let glitch_net = glitch_net+q
  let ts = ts+25e-9
end
let settle10_pct = settle_worst
let glitch_worst_fc = glitch_worst
let glitch_net_fc = glitch_net
let chop_match_pct = 100*abs(id_p1a_ua-id_p1b_ua)/abs(id_p1a_ua)
meas tran vcm_lo min v(outp8) from=100n to=500n
meas tran vcm_hi max v(outp8) from=100n to=500n
let vsum_swing_mv = (vcm_hi-vcm_lo)*1e3
print settle10_pct glitch_worst_fc glitch_net_fc chop_match_pct vsum_swing_mv
.endc

.end
