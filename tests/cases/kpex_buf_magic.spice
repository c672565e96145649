* hand-written case for test_kpex: the buffer as signoff writes Magic's netlist with resistance
.subckt buf A Y VDD VSS
X0 mid__a_1_2t0 A__label0xt0 VSS__label3xt0 VSS__label3xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 Y__label1xt0 mid VSS__label3xt0 VSS__label3xt0 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 VSS__label3xt1 mid Y__label1xt0 VSS__label3xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 mid__a_1_2t1 A__label0xt0 VDD__label2xt0 VDD__label2xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 Y__label1xt1 mid VDD__label2xt0 VDD__label2xt0 sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 VDD__label2xt1 mid Y__label1xt1 VDD__label2xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 A A__label0xt0 24.2
Rw1 mid__a_1_2t0 mid 3.5
Rw2 mid mid__a_1_2t1 3.5
Cw0 mid__a_1_2t0 A__label0xt0 0.4f
Cw1 mid VSS 1.5f
Cw2 mid__a_1_2t1 VDD__label2xt0 2.1e-15
Cw3 Y__label1xt0 VDD 0.8f
Cw4 Y__label1xt1 VSS__label3xt1 0.7f
.ends buf
