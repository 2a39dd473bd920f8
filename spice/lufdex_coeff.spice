.subckt lufdex_coeff sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop
+ len16 ib ci_p ci_n cq_p cq_n vdd vss
xlines sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop
+ len16 ib ci_p ci_n cq_p cq_n pbias rep_drain level vdd vss lufdex_coeff_lines
xlevel level rep_drain ib pbias vdd vss lufdex_coeff_level
.ends lufdex_coeff
