.include lufdex_mult.spice
.include lufdex_coeff.spice

.subckt lufdex_core inp inn clk len16 sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop rst_int
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 outip outin outqp outqn vdd vss

* BIAS AND REFERENCES
xbias len16 ib_mi ib_mq ib_c ib_oi ib_oq it_i it_q vcm_sum vcm_out vdd vss lufdex_bias

* COEFFICIENTS
xcoeff sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 neg_i sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 neg_q chop len16 ib_c
+ ci_p ci_n cq_p cq_n vdd vss lufdex_coeff

* MULTIPLIERS
xmult_i inp inn ci_p ci_n chop trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 len16 ib_mi it_i vcm_sum sum_ip sum_in vdd vss lufdex_mult
xmult_q inp inn cq_p cq_n chop trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 len16 ib_mq it_q vcm_sum sum_qp sum_qn vdd vss lufdex_mult

* INTEGRATORS
xinteg_i sum_ip sum_in outip outin clk rst_int len16 ib_oi vcm_out vdd vss lufdex_integ
xinteg_q sum_qp sum_qn outqp outqn clk rst_int len16 ib_oq vcm_out vdd vss lufdex_integ

* WIRE ESTIMATES
* The coefficient lines carry their wire inside lufdex_coeff. The input pair is shared by both cells.
Cw_inp inp vss 60f
Cw_inn inn vss 60f
Cw_sip sum_ip vss 20f
Cw_sin sum_in vss 20f
Cw_sqp sum_qp vss 20f
Cw_sqn sum_qn vss 20f
Cw_clk clk vss 80f
Cw_chop chop vss 40f

.ends lufdex_core
