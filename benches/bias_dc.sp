bias reference, currents and references from a supply step
vdd vdd 0 pwl(0 0 100n {vdd})
vlen len16 0 0
xbias len16 ib_mi ib_mq ib_c ib_oi ib_oq it_i it_q vcm_sum vcm_out vdd 0 lufdex_bias

* receiving diodes as in the blocks
XD1 ib_mi ib_mi 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD2 ib_mq ib_mq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD3 ib_c ib_c 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vm4 ib_oi d4 0
XD4 d4 d4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD5 ib_oq ib_oq 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD6 it_i it_i 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD7 it_q it_q 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save vdd#branch vm4#branch vcm_sum vcm_out ib_oi
tran 5n 20u
meas tran ib8 find vm4#branch at=19u
meas tran idd8 avg vdd#branch from=18u to=20u
meas tran vcm_sum_v find v(vcm_sum) at=19u
meas tran vcm_out_v find v(vcm_out) at=19u
meas tran vib_v find v(ib_oi) at=19u
let ib8_ua = ib8*1e6
let idd8_ua = -idd8*1e6
echo "ib8_ua = $&ib8_ua"
echo "idd8_ua = $&idd8_ua"
alter vlen dc=1.2
tran 5n 20u
meas tran ib16 find vm4#branch at=19u
meas tran idd16 avg vdd#branch from=18u to=20u
let ib16_ua = ib16*1e6
let idd16_ua = -idd16*1e6
echo "ib16_ua = $&ib16_ua"
echo "idd16_ua = $&idd16_ua"
.endc
.end
