.subckt lufdex_coeff_lines sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop
+ len16 ib ci_p ci_n cq_p cq_n pbias rep_drain level vdd vss

* TAP POSITIONS
* The folded quad expands the inner levels slightly at 8 points (mult_dc at tt: 1.017, 1.012 and
* 1.004 times ideal at 0.383, 0.707 and 0.924), so the taps sit that much lower. The 16-point
* expansion is larger (up to 1.068) and cannot be corrected by the same taps.
.param tap924=0.9203 tap707=0.6986 tap383=0.3766
.param half_string=10.2k   ; centre to end tap, a = 60 mV at the string current of tt
.param sheet=260 contacts=70   ; rppd ohms a square, and both end contacts of a 1 um strip

* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=16u l=2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u   ; 10 uA in, 0.63 uA a finger, sparse enough for XMK0 at 0.25 V
XMB1 pbias ib vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
XMB2 pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u   ; about 0.5 uA a finger, the unit of every source below
Cwire_pbias pbias vss 30f   ; bias line to the sources, estimated

* STRING FEED
* The string current must not follow len16, because it sets the full scale. The second leg restores it at 16 points.
XMS0 hi0 pbias vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u   ; 3 uA, so the foot injection stays small
XMS1 feed16 pbias vdd vdd sg13_lv_pmos w=5u l=2.3u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u   ; longer, as the drain lift at 16 points adds 7 %
XMS2 hi0 len16_n feed16 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STRING
XR0 hi0 hi1 vss rppd w=1u l={((1-tap924)*half_string-contacts)/sheet*1e-6} b=0
XR1 hi1 hi2 vss rppd w=1u l={((tap924-tap707)*half_string-contacts)/sheet*1e-6} b=0
XR2 hi2 hi3 vss rppd w=1u l={((tap707-tap383)*half_string-contacts)/sheet*1e-6} b=0
XR3 hi3 mid vss rppd w=1u l={(tap383*half_string-contacts)/sheet*1e-6} b=0
XR4 mid lo3 vss rppd w=1u l={(tap383*half_string-contacts)/sheet*1e-6} b=0
XR5 lo3 lo2 vss rppd w=1u l={((tap707-tap383)*half_string-contacts)/sheet*1e-6} b=0
XR6 lo2 lo1 vss rppd w=1u l={((tap924-tap707)*half_string-contacts)/sheet*1e-6} b=0
XR7 lo1 lo0 vss rppd w=1u l={((1-tap924)*half_string-contacts)/sheet*1e-6} b=0
XCmid mid vss cap_cmim w=20u l=20u   ; 0.6 pF, holds the taps against switch kick
* Every tap is decoupled, so that the follower gate charge moved at a swap does not pull it for long.
XChi0 hi0 vss cap_cmim w=10u l=10u
XChi1 hi1 vss cap_cmim w=10u l=10u
XChi2 hi2 vss cap_cmim w=10u l=10u
XChi3 hi3 vss cap_cmim w=10u l=10u
XClo3 lo3 vss cap_cmim w=10u l=10u
XClo2 lo2 vss cap_cmim w=10u l=10u
XClo1 lo1 vss cap_cmim w=10u l=10u
XClo0 lo0 vss cap_cmim w=10u l=10u

* TAP WIRING
Cwire_hi0 hi0 vss 10f   ; string to both muxes, estimated
Cwire_hi1 hi1 vss 10f
Cwire_hi2 hi2 vss 10f
Cwire_hi3 hi3 vss 10f
Cwire_mid mid vss 10f
Cwire_lo3 lo3 vss 10f
Cwire_lo2 lo2 vss 10f
Cwire_lo1 lo1 vss 10f
Cwire_lo0 lo0 vss 10f

* STRING FOOT
* The foot of the string sits only 50 to 180 mV above ground over the corners, too low for a
* current sink to stay saturated. It is a resistor instead, lifted by current that the level
* loop injects from vdd.
XRF lo0 vss vss rppd w=1u l=69u b=0   ; 18 kOhm, 54 mV from the string current alone
XMX0 lo0 level vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u   ; injector, 2.4 uA at tt

* REPLICA
XMR0 vc pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u
XMR1 vss mid vc vc sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u   ; copy of a line follower
XMR2 rep_drain vc rep_source vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; copy of a quad device
XMR3 rep_drain rep_drain vdd vdd sg13_lv_pmos w=22u l=1u ng=11 as=4.08p ad=4.08p ps=28.08u pd=28.08u   ; holds the replica drain near the quad drains
* The replica current leaves through a sink of its own, so the divider carries almost none of it
* and needs little current.
XMK0 rep_source ib vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u   ; 3.6 uA, the quad's current, halves with ib
XRR0 vdd rep_source vss rppd w=0.5u l=620u b=0   ; 320 kOhm
XRR1 rep_source vss vss rppd w=0.5u l=160u b=0   ; 83 kOhm, 0.2 vdd

* I SELECT
XDI0N en_i0_n sel_i0 vdd vss sg13g2_inv_1
XDI0 en_i0 en_i0_n vdd vss sg13g2_inv_1
XDI1N en_i1_n sel_i1 vdd vss sg13g2_inv_1
XDI1 en_i1 en_i1_n vdd vss sg13g2_inv_1
XDI2N en_i2_n sel_i2 vdd vss sg13g2_inv_1
XDI2 en_i2 en_i2_n vdd vss sg13g2_inv_1
XDI3N en_i3_n sel_i3 vdd vss sg13g2_inv_1
XDI3 en_i3 en_i3_n vdd vss sg13g2_inv_1
XDI4N en_i4_n sel_i4 vdd vss sg13g2_inv_1
XDI4 en_i4 en_i4_n vdd vss sg13g2_inv_1

* I MUX
XMNI0H hi0 en_i0 i_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI0H hi0 en_i0_n i_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI0L lo0 en_i0 i_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI0L lo0 en_i0_n i_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI1H hi1 en_i1 i_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI1H hi1 en_i1_n i_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI1L lo1 en_i1 i_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI1L lo1 en_i1_n i_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI2H hi2 en_i2 i_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI2H hi2 en_i2_n i_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI2L lo2 en_i2 i_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI2L lo2 en_i2_n i_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI3H hi3 en_i3 i_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI3H hi3 en_i3_n i_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI3L lo3 en_i3 i_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI3L lo3 en_i3_n i_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI4H mid en_i4 i_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI4H mid en_i4_n i_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI4L mid en_i4 i_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI4L mid en_i4_n i_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwire_i_hi i_hi vss 10f   ; mux to swap, estimated
Cwire_i_lo i_lo vss 10f

* I SIGN
XDINEG neg_i_buf neg_i vdd vss sg13g2_buf_1
XDCHOP chop_buf chop vdd vss sg13g2_buf_1
XDIXOR swap_i_x neg_i_buf chop_buf vdd vss sg13g2_xor2_1
XDISN swap_i_n swap_i_x vdd vss sg13g2_inv_1
XDIS swap_i swap_i_n vdd vss sg13g2_inv_1
XMNISPP i_hi swap_i_n i_gate_p vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPISPP i_hi swap_i i_gate_p vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNISNN i_lo swap_i_n i_gate_n vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPISNN i_lo swap_i i_gate_n vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNISPN i_lo swap_i i_gate_p vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPISPN i_lo swap_i_n i_gate_p vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNISNP i_hi swap_i i_gate_n vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPISNP i_hi swap_i_n i_gate_n vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwire_i_gate_p i_gate_p vss 5f   ; swap to follower, estimated
Cwire_i_gate_n i_gate_n vss 5f

* I FOLLOWERS
XMFIP0 ci_p pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u   ; 11 uA at tt, half at 16 points
XMFIP1 vss i_gate_p ci_p ci_p sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u   ; own well, so no body effect on the gain
Cwire_ci_p ci_p vss 50f   ; line to the multiplier
XMFIN0 ci_n pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u
XMFIN1 vss i_gate_n ci_n ci_n sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
Cwire_ci_n ci_n vss 50f   ; line to the multiplier

* Q SELECT
XDQ0N en_q0_n sel_q0 vdd vss sg13g2_inv_1
XDQ0 en_q0 en_q0_n vdd vss sg13g2_inv_1
XDQ1N en_q1_n sel_q1 vdd vss sg13g2_inv_1
XDQ1 en_q1 en_q1_n vdd vss sg13g2_inv_1
XDQ2N en_q2_n sel_q2 vdd vss sg13g2_inv_1
XDQ2 en_q2 en_q2_n vdd vss sg13g2_inv_1
XDQ3N en_q3_n sel_q3 vdd vss sg13g2_inv_1
XDQ3 en_q3 en_q3_n vdd vss sg13g2_inv_1
XDQ4N en_q4_n sel_q4 vdd vss sg13g2_inv_1
XDQ4 en_q4 en_q4_n vdd vss sg13g2_inv_1

* Q MUX
XMNQ0H hi0 en_q0 q_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ0H hi0 en_q0_n q_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ0L lo0 en_q0 q_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ0L lo0 en_q0_n q_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ1H hi1 en_q1 q_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ1H hi1 en_q1_n q_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ1L lo1 en_q1 q_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ1L lo1 en_q1_n q_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ2H hi2 en_q2 q_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ2H hi2 en_q2_n q_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ2L lo2 en_q2 q_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ2L lo2 en_q2_n q_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ3H hi3 en_q3 q_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ3H hi3 en_q3_n q_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ3L lo3 en_q3 q_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ3L lo3 en_q3_n q_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ4H mid en_q4 q_hi vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ4H mid en_q4_n q_hi vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQ4L mid en_q4 q_lo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ4L mid en_q4_n q_lo vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwire_q_hi q_hi vss 10f   ; mux to swap, estimated
Cwire_q_lo q_lo vss 10f

* Q SIGN
XDQNEG neg_q_buf neg_q vdd vss sg13g2_buf_1
XDQXOR swap_q_x neg_q_buf chop_buf vdd vss sg13g2_xor2_1
XDQSN swap_q_n swap_q_x vdd vss sg13g2_inv_1
XDQS swap_q swap_q_n vdd vss sg13g2_inv_1
XMNQSPP q_hi swap_q_n q_gate_p vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQSPP q_hi swap_q q_gate_p vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQSNN q_lo swap_q_n q_gate_n vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQSNN q_lo swap_q q_gate_n vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQSPN q_lo swap_q q_gate_p vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQSPN q_lo swap_q_n q_gate_p vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNQSNP q_hi swap_q q_gate_n vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQSNP q_hi swap_q_n q_gate_n vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwire_q_gate_p q_gate_p vss 5f   ; swap to follower, estimated
Cwire_q_gate_n q_gate_n vss 5f

* Q FOLLOWERS
XMFQP0 cq_p pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u
XMFQP1 vss q_gate_p cq_p cq_p sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
Cwire_cq_p cq_p vss 50f   ; line to the multiplier
XMFQN0 cq_n pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u
XMFQN1 vss q_gate_n cq_n cq_n sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
Cwire_cq_n cq_n vss 50f   ; line to the multiplier

* LENGTH
XDLEN len16_n len16 vdd vss sg13g2_inv_1

.ends lufdex_coeff_lines
