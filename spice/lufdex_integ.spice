.subckt lufdex_integ sump sumn outp outn clk rst len16 ib vcm_out vdd vss
xamplifier sump sumn outp outn control ib vdd vss lufdex_integ_ota
xcmfb outp outn control ib vcm_out clk vdd vss lufdex_integ_cmfb
xfeedback sump sumn outp outn rst len16 vdd vss lufdex_integ_feedback
.ends lufdex_integ

* The three parts are separate cells so that a testbench can open the differential loop at
* the input gates and the common-mode loop at the control node.

.subckt lufdex_integ_ota inp inn outp outn control ib vdd vss

* BIAS
* The cascode gates come from diodes that follow their cascodes over the corners and both
* lengths. The PMOS diode is short and narrow and the NMOS one is at half the cascode length,
* so that the threshold steps of short devices give most of the offset at a modest overdrive.
* Mismatch of the small diodes moves both halves together and adds no offset.
xmb ib ib vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 10 uA, also the CMFB reference
xmt tail ib vss vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u $ 4x, about 55 uA at its higher V_DS
xmbp biasp ib vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpd biasp biasp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmbc cascp ib vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpc cascp cascp vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fold sources at V_SD 0.18 to 0.29 V over the corners
xmpn cascn biasp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xmnc cascn cascn vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.24u pd=2.24u $ sinks at V_DS 0.2 to 0.3 V over the corners

* INPUT PAIR
xm1 foldp inp tail vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u $ weak inversion for gm per uA
xm2 foldn inn tail vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* FOLDED CASCODE
xmp1 foldp biasp vdd vdd sg13_lv_pmos w=72u l=1u ng=8 as=24.48p ad=24.48p ps=149.4u pd=149.4u $ 44 uA, wide for a low V_DSAT and matching
xmp2 foldn biasp vdd vdd sg13_lv_pmos w=72u l=1u ng=8 as=24.48p ad=24.48p ps=149.4u pd=149.4u
xmc1 outp cascp foldp vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u $ 16 uA, fold pole far above the UGF
xmc2 outn cascp foldn vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
xmn1 outp cascn sinkp vss sg13_lv_nmos w=36u l=1u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u $ long for a low threshold, which leaves room for the output swing
xmn2 outn cascn sinkn vss sg13_lv_nmos w=36u l=1u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u
xms1 sinkp control vss vss sg13_lv_nmos w=11.2u l=1u ng=2 as=3.808p ad=3.808p ps=23.76u pd=23.76u $ density of xmb at the fold surplus
xms2 sinkn control vss vss sg13_lv_nmos w=11.2u l=1u ng=2 as=3.808p ad=3.808p ps=23.76u pd=23.76u

cwire control vss 10f $ wire from the CMFB
.ends lufdex_integ_ota

.subckt lufdex_integ_cmfb outp outn control ref vcm_out clk vdd vss

* NON-OVERLAPPING CLOCK
xclock0 clockb clk vdd vss sg13g2_inv_1
xclock1 clockd clockb vdd vss sg13g2_inv_1
xgate1 sample_raw clockb hold vdd vss sg13g2_nor2_1
xgate2 hold_raw clockd sample vdd vss sg13g2_nor2_1
xdelay1 sample_1 sample_raw vdd vss sg13g2_inv_1
xdelay2 sample_2 sample_1 vdd vss sg13g2_inv_1
xdelay3 sampleb sample_2 vdd vss sg13g2_inv_1
xdelay4 sample sampleb vdd vss sg13g2_inv_1
xdelay5 hold_1 hold_raw vdd vss sg13g2_inv_1
xdelay6 hold_2 hold_1 vdd vss sg13g2_inv_1
xdelay7 holdb hold_2 vdd vss sg13g2_inv_1
xdelay8 hold holdb vdd vss sg13g2_inv_1

* SAMPLING CAPACITORS
xcsp upperp lowerp cap_cmim w=7.8u l=7.8u $ 92 fF, both sides stay under 200 fF on vcm_out
xcsn uppern lowern cap_cmim w=7.8u l=7.8u

* SAMPLE PHASE
xs1 upperp sample vcm_out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2 upperp sampleb vcm_out vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 lowerp sample ref vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 lowerp sampleb ref vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5 uppern sample vcm_out vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs6 uppern sampleb vcm_out vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs7 lowern sample ref vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs8 lowern sampleb ref vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD PHASE
xs9 upperp hold outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs10 upperp holdb outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs11 lowerp hold control vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12 lowerp holdb control vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs13 uppern hold outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs14 uppern holdb outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs15 lowern hold control vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs16 lowern holdb control vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SENSE CAPACITORS
xccp control outp cap_cmim w=8.1u l=8.1u $ 100 fF, twice the sink gates
xccn control outn cap_cmim w=8.1u l=8.1u
.ends lufdex_integ_cmfb

.subckt lufdex_integ_feedback sump sumn outp outn rst len16 vdd vss

* LOGIC DRIVERS
xreset0 resetn rst vdd vss sg13g2_inv_1
xreset1 reset resetn vdd vss sg13g2_inv_4
xreset2 resetb reset vdd vss sg13g2_inv_4
xlength0 lengthb len16 vdd vss sg13g2_inv_1
xlength1 long lengthb vdd vss sg13g2_inv_2
xlength2 longb long vdd vss sg13g2_inv_2

* INTEGRATING CAPACITORS
xcip sump outp cap_cmim w=36.5u l=36.5u $ 2 pF
xcin sumn outn cap_cmim w=36.5u l=36.5u
xclp sump extrap cap_cmim w=36.5u l=36.5u $ second 2 pF at 16 points
xcln sumn extran cap_cmim w=36.5u l=36.5u

* LENGTH SWITCHES
* The bottom plate of the second capacitor floats while len16 is low, which leaves only its
* parasitic on the summing node.
xlsp1 extrap long outp vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ under 1 kOhm, a zero far above the UGF
xlsp2 extrap longb outp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xlsn1 extran long outn vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlsn2 extran longb outn vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* RESET SWITCHES
xrso1 outp reset outn vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u $ about 120 Ohm with xrso2 at slow_cold
xrso2 outp resetb outn vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xrss1 sump reset sumn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 kOhm at slow_cold, the PMOS carries it near 0.67 vdd
xrss2 sump resetb sumn vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WIRING
cwsp sump vss 30f $ summing node run to C_I
cwsn sumn vss 30f
cwop outp vss 30f $ output run and C_I bottom plate
cwon outn vss 30f
.ends lufdex_integ_feedback
