.subckt lufdex_coeff_level level rep_drain ib pbias vdd vss

* LEVEL LOOP
* A copy of the replica current meets a fixed sink on the level node. When the replica runs
* high, level rises, the injector lifts the foot less, and the string and V_c fall.
* The string foot (18 kOhm against 1.8 pF of taps) is the second pole, near 5 MHz. XRZ puts a
* zero on it, and being rppd against cmim too, the zero follows it over the passives' corners.
XMR4 level rep_drain vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u   ; 4/11 of the replica current
XMK1 sink_drain ib vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMK2 level pbias sink_drain vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; cascode on the PMOS bias line, keeps XMK1 near the diode's drain voltage
XCY level_cap vdd cap_cmim w=10.8u l=10.8u   ; 0.18 pF, the loop's dominant pole
XRZ level level_cap vss rppd w=0.5u l=300u b=0   ; 154 kOhm, puts the zero on the string foot's pole
Cwire_level level vss 10f

.ends lufdex_coeff_level
