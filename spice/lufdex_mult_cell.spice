.subckt lufdex_mult_cell inp inn cp cn chop trim0 trim1 trim2 trim3 trim4 len16 ib it outp outn cm gl vdd vss

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u $ 1 uA per 1u finger, the NMOS mirror unit
XMB1 pc ib vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMP0 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ 1 uA per 2u finger, the PMOS mirror unit
* The bypass closes at 8 points, so the drop across the cascode bias resistor
* stays the same when the bias halves and the fold headroom does not move.
XRC1 pb pm vss rppd w=0.5u l=385u b=0 $ 200k, about 0.4 V at 2 uA
XRC2 pm pc vss rppd w=0.5u l=385u b=0
XMCS1 pm len16n pc vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCS2 pm len16p pc vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LENGTH SELECT
XILEN1 len16n len16 vdd vss sg13g2_inv_1
XILEN2 len16p len16n vdd vss sg13g2_inv_1

* TRANSCONDUCTOR
XM1 fp inp tp vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, low V_GS keeps the tails up
XM2 fn inn tn vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMT1 tp ib vss vss sg13_lv_nmos w=9u l=1u ng=9 as=1.7p ad=1.7p ps=13.4u pd=13.4u $ 9 uA, above the 8.2 uA signal current at 0.3 V
XMT2 tn ib vss vss sg13_lv_nmos w=9u l=1u ng=9 as=1.7p ad=1.7p ps=13.4u pd=13.4u
XRD1 tp dp vss rppd w=1u l=45.2u b=0 $ 2 x 11.75k sets G_m1 near 27 uA/V
XRD3 dn tn vss rppd w=1u l=45.2u b=0
* The 16-point segment is 2 x R1 rather than R1 because the quad steers more
* at half current, and G_fs must still halve.
XRD2 dp dn vss rppd w=1u l=182u b=0
XMLEN dp len16n dn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ no DC, a few kohm in series with R1

* FOLD
XMF1 fp pb vdd vdd sg13_lv_pmos w=34u l=1u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u $ 17.5 uA, tail plus the cascode's 8 uA
XMF2 fn pb vdd vdd sg13_lv_pmos w=34u l=1u ng=17 as=6.12p ad=6.12p ps=42.12u pd=42.12u
XMK1 sp pc fp fp sg13_lv_pmos w=8u l=0.5u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ bulk on source, no body effect on the fold node
XMK2 sn pc fn fn sg13_lv_pmos w=8u l=0.5u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMS1 sp ib vss vss sg13_lv_nmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ cascode current plus 7 uA for the quad pair
XMS2 sn ib vss vss sg13_lv_nmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u

* QUAD
XQ1 qa cp sp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fixed, replicated in lufdex_coeff
XQ2 qb cn sp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQ3 qb cp sn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQ4 qa cn sn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CHOP SWAP
XICH1 chopn chop vdd vss sg13g2_inv_1
XICH2 chopp chopn vdd vss sg13g2_inv_1
XSW1 qa chopn outp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long switches fit, the quad drain has 0.4 V to spare
XSW2 qa chopp outp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSW3 qb chopn outn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSW4 qb chopp outn vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSW5 qa chopp outn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSW6 qa chopn outn vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSW7 qb chopp outp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSW8 qb chopn outp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOADS
* The loads feed the quad drains ahead of the chop swap, so their mismatch is chopped with the
* quad's. After the swap it was the largest untrimmed offset (up to 9 mV over 8 samples).
XML1 qa gl vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ 7 uA at balance
XML2 qb gl vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u

* COMMON-MODE LOOP
XRS1 outp cm vss rppd w=0.5u l=430u b=0 $ 224k, stays above 200k at the low sheet-resistance corner
XRS2 outn cm vss rppd w=0.5u l=430u b=0

* TRIM DAC REFERENCE
* it is the flat trim reference from the bias, 1 uA at 8 points. Five NMOS unit fingers in
* series give about 170 nA from it and keep the mirror ratio at both lengths with little
* drain-voltage error.
* The reference line du must settle within the reset cycles after power-up, when the PMOS
* gate capacitance first lifts it towards vdd. Its time constant is C n U_T / I, so the
* units are 2 um long rather than 4 um and the diode carries 32 units rather than 16.
XMDI it it vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA, the density of XMB0
XMD0 dk1 it vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 dk2 it dk1 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 dk3 it dk2 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 dk4 it dk3 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4 du it dk4 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDU du du vdd vdd sg13_lv_pmos w=8u l=2u ng=32 as=1.445p ad=1.36p ps=20.06u pd=18.88u $ 32 unit fingers

* TRIM DAC UNITS
XMU0 u0 du vdd vdd sg13_lv_pmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ one finger, about 5 nA, PMOS for its low drain-voltage error
XMU1 u1 du vdd vdd sg13_lv_pmos w=0.5u l=2u ng=2 as=0.17p ad=0.085p ps=2.36u pd=1.18u
XMU2 u2 du vdd vdd sg13_lv_pmos w=1u l=2u ng=4 as=0.255p ad=0.17p ps=3.54u pd=2.36u
XMU3 u3 du vdd vdd sg13_lv_pmos w=2u l=2u ng=8 as=0.425p ad=0.34p ps=5.9u pd=4.72u
XMU4 u4 du vdd vdd sg13_lv_pmos w=4u l=2u ng=16 as=0.765p ad=0.68p ps=10.62u pd=9.44u

* TRIM DAC STEERING
* A set bit sources its unit into outn, which adds it to the current drawn from outp.
XIT0A t0n trim0 vdd vss sg13g2_inv_1
XIT0B t0p t0n vdd vss sg13g2_inv_1
XIT1A t1n trim1 vdd vss sg13g2_inv_1
XIT1B t1p t1n vdd vss sg13g2_inv_1
XIT2A t2n trim2 vdd vss sg13g2_inv_1
XIT2B t2p t2n vdd vss sg13g2_inv_1
XIT3A t3n trim3 vdd vss sg13g2_inv_1
XIT3B t3p t3n vdd vss sg13g2_inv_1
XIT4A t4n trim4 vdd vss sg13g2_inv_1
XIT4B t4p t4n vdd vss sg13g2_inv_1
XSN0 u0 t0n outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP0 u0 t0p outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN1 u1 t1n outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP1 u1 t1p outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN2 u2 t2n outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP2 u2 t2p outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN3 u3 t3n outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP3 u3 t3p outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN4 u4 t4n outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP4 u4 t4p outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends lufdex_mult_cell
