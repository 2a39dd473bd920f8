.subckt lufdex_mult_cmamp cm vcm_sum gl ib vdd vss
XMA1 ga cm ct vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMA2 gl vcm_sum ct vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMA3 ga ga vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA4 gl gl vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA, 1:7 to the loads keeps the loop gain moderate
XMC0 ct ib vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ 2 uA
.ends lufdex_mult_cmamp
