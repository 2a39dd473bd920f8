.subckt lufdex_bias len16 ib_mi ib_mq ib_c ib_oi ib_oq it_i it_q vcm_sum vcm_out vdd vss

* BETA-MULTIPLIER CORE
* About 5 uA a branch with gm set by the rppd, so the bias tracks 1/R over the corners. The
* core draws the same at both lengths, so it runs at the output halves' density and current:
* at 10 uA a branch it held the 16-point power at 0.578 of the 8-point power.
XMN1 vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; diode, unit density
XMN2 vbp vbn ns vss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u      ; K = 4 against XMN1
XRB ns vss vss rppd w=0.5u l=48.3u b=0                                                     ; sets gm = 1/R scale, about 5 uA; twice the old 24u with its end contacts
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; mirror diode, as an output half
XMP2 vbn vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cvbp vbp vss 40f                                                                            ; wire, mirror gate line
Cvbn vbn vss 20f                                                                            ; wire

* START-UP
* The detector branch draws about 0.1 uA once the core runs; the injector then carries nothing.
XMSU stu vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; weak pull-up, about 0.1 uA
XMSD stu vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; pulls stu low once vbn rises
XMSI vbp stu vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; injector into the mirror gate

* LENGTH CONTROL
xlb len16_b len16 vdd vss sg13g2_inv_1   ; kit buffer pair drives the switch gates
xlt len16_t len16_b vdd vss sg13g2_inv_1

* OUTPUT MIRRORS
* Each output is two 5 uA halves; len16 opens the series switch of the second half.
* Halves are 2u/2u as the core diode, 5 uA each; L = 2 um keeps the ratio with the
* output anywhere from 0.3 to 0.8 V. The series switches carry the half's DC current and only
* need to be on hard, so they stay at minimum length.
XMO1A ib_mi vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO1B o1 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1 ib_mi len16_t o1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2A ib_mq vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2B o2 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 ib_mq len16_t o2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3A ib_c vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3B o3 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 ib_c len16_t o3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO4A ib_oi vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO4B o4 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS4 ib_oi len16_t o4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO5A ib_oq vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO5B o5 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS5 ib_oq len16_t o5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cib1 ib_mi vss 60f                                                                          ; wire to the multipliers
Cib2 ib_mq vss 60f
Cib3 ib_c vss 60f
Cib4 ib_oi vss 60f
Cib5 ib_oq vss 60f

* COMMON-MODE REFERENCES
* Supply ratios, not bias currents: 6/9 of vdd for the summing nodes and 6/13 for the outputs.
XRS1 vdd s1 vss rppd w=0.5u l=50u b=0
XRS2 s1 s2 vss rppd w=0.5u l=50u b=0
XRS3 s2 vcm_sum vss rppd w=0.5u l=50u b=0
XRS4 vcm_sum s4 vss rppd w=0.5u l=50u b=0
XRS5 s4 s5 vss rppd w=0.5u l=50u b=0
XRS6 s5 s6 vss rppd w=0.5u l=50u b=0
XRS7 s6 s7 vss rppd w=0.5u l=50u b=0
XRS8 s7 s8 vss rppd w=0.5u l=50u b=0
XRS9 s8 vss vss rppd w=0.5u l=50u b=0
XCS vcm_sum vss cap_cmim w=31.6u l=31.6u   ; 1.5 pF, settles within the reset cycles after power-up
XRO1 vdd t1 vss rppd w=0.5u l=50u b=0
XRO2 t1 t2 vss rppd w=0.5u l=50u b=0
XRO3 t2 t3 vss rppd w=0.5u l=50u b=0
XRO4 t3 t4 vss rppd w=0.5u l=50u b=0
XRO5 t4 t5 vss rppd w=0.5u l=50u b=0
XRO6 t5 t6 vss rppd w=0.5u l=50u b=0
XRO7 t6 vcm_out vss rppd w=0.5u l=50u b=0
XRO8 vcm_out t8 vss rppd w=0.5u l=50u b=0
XRO9 t8 t9 vss rppd w=0.5u l=50u b=0
XRO10 t9 t10 vss rppd w=0.5u l=50u b=0
XRO11 t10 t11 vss rppd w=0.5u l=50u b=0
XRO12 t11 t12 vss rppd w=0.5u l=50u b=0
XRO13 t12 vss vss rppd w=0.5u l=50u b=0
XCO vcm_out vss cap_cmim w=31.6u l=31.6u   ; 1.5 pF, takes the CMFB sampling kicks of both integrators

* TRIM REFERENCE
* The offset that the trim cancels is mostly the OTA's offset voltage across the multiplier's
* output resistance, which hardly moves with temperature, while the constant-gm current falls
* by a fifth from 27 C to -20 C. The trim unit therefore comes from a degenerated PMOS pair
* driven by vdd/9 between two divider taps: its current difference is about vdd/(9 R), flat
* but for the rppd's temperature coefficient. Each PMOS sits in its own well with its bulk on
* its source, so body effect does not take a share of the tap difference.
* The reference draws the same at both lengths, so it runs at half the scale it was first drawn
* at: every device at half the width and the rppd at twice the length, so every node sits where
* it did and the unit follows the same law, with 6 uA less from the supply.
XMR1 da s8 ra ra sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 3 uA at balance, weak inversion
XMR2 db s7 rb rb sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 2 uA
XMRT1 ra vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 2.5 uA tails
XMRT2 rb vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRR ra rb vss rppd w=0.5u l=456u b=0                                                      ; 0.5 uA from 133 mV less the pair's 14 mV
XMRB db db vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.51p ad=0.34p ps=5.36u pd=3.36u       ; 1 uA a finger
XMRBM da db vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.51p ad=0.34p ps=5.36u pd=3.36u
* The diode on da takes what the pair's low-gate side carries beyond the other side's current.
XMRA da da vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 1 uA
XMRAM dx da vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRX dx dx vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.51p ad=0.34p ps=5.36u pd=3.36u        ; 0.5 uA a finger
XMTI1A it_i dx vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI1B ti1 dx vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTS1 it_i len16_t ti1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI2A it_q dx vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI2B ti2 dx vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTS2 it_q len16_t ti2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cit1 it_i vss 60f                                                                           ; wire to the multipliers
Cit2 it_q vss 60f

.ends lufdex_bias
