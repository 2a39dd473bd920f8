.subckt lufdex_coeff_level level rep_drain ib pbias vdd vss

* LEVEL LOOP
* A copy of the replica current meets a fixed sink on the level node. When the replica runs
* high, level rises, the injector lifts the foot less, and the string and V_c fall.
XMR4 level rep_drain vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u   ; 4/11 of the replica current
XMK1 sink_drain ib vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMK2 level pbias sink_drain vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; cascode on the PMOS bias line, keeps XMK1 near the diode's drain voltage
XCY level vdd cap_cmim w=13u l=13u   ; 0.26 pF, the loop's dominant pole
Cwire_level level vss 10f

.ends lufdex_coeff_level
