* hand-written case for test_kpex: the buffer as klayout-pex writes it, one transistor per finger
.SUBCKT buf A Y|Y1 VDD
+ VSS
X$1 \$4 A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$2 Y|Y1 \$4 VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=1.9e-13
+ ps=2.68e-06 pd=1.38e-06
X$3 VSS \$4 Y|Y1 VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1.9e-13 ad=3.4e-13
+ ps=1.38e-06 pd=2.68e-06
X$4 \$4 A VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$5 Y|Y1 \$4 VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$6 VDD \$4 Y|Y1 VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13
+ ps=2.38e-06 pd=4.68e-06
Cext_1 \$4 A 0.5f
Cext_2 \$4 VSS 1f
Cext_3 \$4 VSS 0.25f
Cext_4 \$4 VDD 2e-15
Cext_5 Y|Y1 VDD 0.75f
Cext_6 Y|Y1 VSS 0.5f
.ENDS buf
