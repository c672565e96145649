* hand-written case for test_kpex: the pair as klayout-pex writes it with --blackbox true,
* one transistor per finger, the inner nets unnamed and the ports in its own order
.SUBCKT pair VDD Z TOP A
+ VSS
X$1 \$4 A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$2 \$9 \$4 VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=1.9e-13
+ ps=2.68e-06 pd=1.38e-06
X$3 VSS \$4 \$9 VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1.9e-13 ad=3.4e-13
+ ps=1.38e-06 pd=2.68e-06
X$4 \$4 A VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$5 \$9 \$4 VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$6 VDD \$4 \$9 VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13
+ ps=2.38e-06 pd=4.68e-06
X$7 \$12 \$9 VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$8 Z \$12 VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=1.9e-13
+ ps=2.68e-06 pd=1.38e-06
X$9 VSS \$12 Z VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1.9e-13 ad=3.4e-13
+ ps=1.38e-06 pd=2.68e-06
X$10 \$12 \$9 VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$11 Z \$12 VDD VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$12 VDD \$12 Z VDD sg13_lv_pmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13
+ ps=2.38e-06 pd=4.68e-06
X$13 TOP Z cap_cmim w=5.35e-06 l=5.35e-06 m=1
Cext_1 \$4 A 0.5f
Cext_2 \$4 VSS 1f
Cext_3 \$9 VDD 0.75f
Cext_4 \$12 \$9 0.25f
Cext_5 Z TOP 1.2f
Cext_6 \$17 VSS 0.1f
.ENDS pair
