v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse stage: MSC0 always on, MSC1 to MSC4 on DC0 to DC3, active low} -300 -420 0 0 0.3 0.3 {}
T {Fine stage: MSF0 always on, MSF1 to MSF7 on DF0 to DF6, active low} 920 -420 0 0 0.3 0.3 {}
T {Starving widths follow eq. 3.16 (the thesis, section 3.2.2) and match alfscpaprims.tuner} -560 -520 0 0 0.3 0.3 {}
N 20 -10 20 -30 {lab=XC}
N 20 50 20 70 {lab=VSS}
N -20 20 -40 20 {lab=IN}
N 20 20 50 20 {lab=VSS}
N 20 -150 20 -170 {lab=SC}
N 20 -90 20 -70 {lab=XC}
N -20 -120 -40 -120 {lab=IN}
N 20 -120 50 -120 {lab=VDD}
N -260 -330 -260 -350 {lab=VDD}
N -260 -270 -260 -250 {lab=SC}
N -300 -300 -320 -300 {lab=VSS}
N -260 -300 -230 -300 {lab=VDD}
N -120 -330 -120 -350 {lab=VDD}
N -120 -270 -120 -250 {lab=SC}
N -160 -300 -180 -300 {lab=DC0}
N -120 -300 -90 -300 {lab=VDD}
N 20 -330 20 -350 {lab=VDD}
N 20 -270 20 -250 {lab=SC}
N -20 -300 -40 -300 {lab=DC1}
N 20 -300 50 -300 {lab=VDD}
N 160 -330 160 -350 {lab=VDD}
N 160 -270 160 -250 {lab=SC}
N 120 -300 100 -300 {lab=DC2}
N 160 -300 190 -300 {lab=VDD}
N 300 -330 300 -350 {lab=VDD}
N 300 -270 300 -250 {lab=SC}
N 260 -300 240 -300 {lab=DC3}
N 300 -300 330 -300 {lab=VDD}
N 550 -150 550 -170 {lab=VDD}
N 550 -90 550 -70 {lab=YC}
N 510 -120 490 -120 {lab=XC}
N 550 -120 580 -120 {lab=VDD}
N 550 -10 550 -30 {lab=YC}
N 550 50 550 70 {lab=VSS}
N 510 20 490 20 {lab=XC}
N 550 20 580 20 {lab=VSS}
N 1240 -10 1240 -30 {lab=XF}
N 1240 50 1240 70 {lab=VSS}
N 1200 20 1180 20 {lab=YC}
N 1240 20 1270 20 {lab=VSS}
N 1240 -150 1240 -170 {lab=SF}
N 1240 -90 1240 -70 {lab=XF}
N 1200 -120 1180 -120 {lab=YC}
N 1240 -120 1270 -120 {lab=VDD}
N 750 -330 750 -350 {lab=VDD}
N 750 -270 750 -250 {lab=SF}
N 710 -300 690 -300 {lab=VSS}
N 750 -300 780 -300 {lab=VDD}
N 890 -330 890 -350 {lab=VDD}
N 890 -270 890 -250 {lab=SF}
N 850 -300 830 -300 {lab=DF0}
N 890 -300 920 -300 {lab=VDD}
N 1030 -330 1030 -350 {lab=VDD}
N 1030 -270 1030 -250 {lab=SF}
N 990 -300 970 -300 {lab=DF1}
N 1030 -300 1060 -300 {lab=VDD}
N 1170 -330 1170 -350 {lab=VDD}
N 1170 -270 1170 -250 {lab=SF}
N 1130 -300 1110 -300 {lab=DF2}
N 1170 -300 1200 -300 {lab=VDD}
N 1310 -330 1310 -350 {lab=VDD}
N 1310 -270 1310 -250 {lab=SF}
N 1270 -300 1250 -300 {lab=DF3}
N 1310 -300 1340 -300 {lab=VDD}
N 1450 -330 1450 -350 {lab=VDD}
N 1450 -270 1450 -250 {lab=SF}
N 1410 -300 1390 -300 {lab=DF4}
N 1450 -300 1480 -300 {lab=VDD}
N 1590 -330 1590 -350 {lab=VDD}
N 1590 -270 1590 -250 {lab=SF}
N 1550 -300 1530 -300 {lab=DF5}
N 1590 -300 1620 -300 {lab=VDD}
N 1730 -330 1730 -350 {lab=VDD}
N 1730 -270 1730 -250 {lab=SF}
N 1690 -300 1670 -300 {lab=DF6}
N 1730 -300 1760 -300 {lab=VDD}
N 1980 -150 1980 -170 {lab=VDD}
N 1980 -90 1980 -70 {lab=OUT}
N 1940 -120 1920 -120 {lab=XF}
N 1980 -120 2010 -120 {lab=VDD}
N 1980 -10 1980 -30 {lab=OUT}
N 1980 50 1980 70 {lab=VSS}
N 1940 20 1920 20 {lab=XF}
N 1980 20 2010 20 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=XC}
C {lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 20 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 50 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPC
l=0.13u
w=10.005u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=SC}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=XC}
C {lab_pin.sym} -40 -120 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 50 -120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -300 0 0 {name=MSC0
l=0.45u
w=8.13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -260 -350 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -250 0 1 {name=l10 sig_type=std_logic lab=SC}
C {lab_pin.sym} -320 -300 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -300 0 0 {name=MSC1
l=0.45u
w=1.625u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -120 -350 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -250 0 1 {name=l14 sig_type=std_logic lab=SC}
C {lab_pin.sym} -180 -300 0 0 {name=l15 sig_type=std_logic lab=DC0}
C {lab_pin.sym} -90 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSC2
l=0.45u
w=2.44u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -350 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l18 sig_type=std_logic lab=SC}
C {lab_pin.sym} -40 -300 0 0 {name=l19 sig_type=std_logic lab=DC1}
C {lab_pin.sym} 50 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=MSC3
l=0.45u
w=4.06u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 160 -350 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -250 0 1 {name=l22 sig_type=std_logic lab=SC}
C {lab_pin.sym} 100 -300 0 0 {name=l23 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 190 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=MSC4
l=0.45u
w=8.13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -350 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -250 0 1 {name=l26 sig_type=std_logic lab=SC}
C {lab_pin.sym} 240 -300 0 0 {name=l27 sig_type=std_logic lab=DC3}
C {lab_pin.sym} 330 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -120 0 0 {name=MR1P
l=0.13u
w=5.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 550 -170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 -70 0 1 {name=l30 sig_type=std_logic lab=YC}
C {lab_pin.sym} 490 -120 0 0 {name=l31 sig_type=std_logic lab=XC}
C {lab_pin.sym} 580 -120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 20 0 0 {name=MR1N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 550 -30 0 1 {name=l33 sig_type=std_logic lab=YC}
C {lab_pin.sym} 550 70 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 20 0 0 {name=l35 sig_type=std_logic lab=XC}
C {lab_pin.sym} 580 20 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 20 0 0 {name=MNF
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -30 0 1 {name=l37 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1240 70 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 20 0 0 {name=l39 sig_type=std_logic lab=YC}
C {lab_pin.sym} 1270 20 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -120 0 0 {name=MPF
l=0.13u
w=10.005u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -170 0 1 {name=l41 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1240 -70 0 1 {name=l42 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1180 -120 0 0 {name=l43 sig_type=std_logic lab=YC}
C {lab_pin.sym} 1270 -120 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 -300 0 0 {name=MSF0
l=0.45u
w=27.615u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 750 -350 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 -250 0 1 {name=l46 sig_type=std_logic lab=SF}
C {lab_pin.sym} 690 -300 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -300 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 -300 0 0 {name=MSF1
l=0.45u
w=1.625u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 890 -350 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 890 -250 0 1 {name=l50 sig_type=std_logic lab=SF}
C {lab_pin.sym} 830 -300 0 0 {name=l51 sig_type=std_logic lab=DF0}
C {lab_pin.sym} 920 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 -300 0 0 {name=MSF2
l=0.45u
w=1.83u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1030 -350 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 -250 0 1 {name=l54 sig_type=std_logic lab=SF}
C {lab_pin.sym} 970 -300 0 0 {name=l55 sig_type=std_logic lab=DF1}
C {lab_pin.sym} 1060 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -300 0 0 {name=MSF3
l=0.45u
w=2.07u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -350 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -250 0 1 {name=l58 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1110 -300 0 0 {name=l59 sig_type=std_logic lab=DF2}
C {lab_pin.sym} 1200 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 -300 0 0 {name=MSF4
l=0.45u
w=2.37u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1310 -350 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 -250 0 1 {name=l62 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1250 -300 0 0 {name=l63 sig_type=std_logic lab=DF3}
C {lab_pin.sym} 1340 -300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1430 -300 0 0 {name=MSF5
l=0.45u
w=2.73u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 -350 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 -250 0 1 {name=l66 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1390 -300 0 0 {name=l67 sig_type=std_logic lab=DF4}
C {lab_pin.sym} 1480 -300 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1570 -300 0 0 {name=MSF6
l=0.45u
w=3.185u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1590 -350 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1590 -250 0 1 {name=l70 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1530 -300 0 0 {name=l71 sig_type=std_logic lab=DF5}
C {lab_pin.sym} 1620 -300 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 -300 0 0 {name=MSF7
l=0.45u
w=3.765u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1730 -350 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 -250 0 1 {name=l74 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1670 -300 0 0 {name=l75 sig_type=std_logic lab=DF6}
C {lab_pin.sym} 1760 -300 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -120 0 0 {name=MR2P
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -170 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -70 0 1 {name=l78 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1920 -120 0 0 {name=l79 sig_type=std_logic lab=XF}
C {lab_pin.sym} 2010 -120 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 20 0 0 {name=MR2N
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -30 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 70 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 20 0 0 {name=l83 sig_type=std_logic lab=XF}
C {lab_pin.sym} 2010 20 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {ipin.sym} -560 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -560 -360 0 0 {name=p2 lab=DC0}
C {ipin.sym} -560 -320 0 0 {name=p3 lab=DC1}
C {ipin.sym} -560 -280 0 0 {name=p4 lab=DC2}
C {ipin.sym} -560 -240 0 0 {name=p5 lab=DC3}
C {ipin.sym} -560 -200 0 0 {name=p6 lab=DF0}
C {ipin.sym} -560 -160 0 0 {name=p7 lab=DF1}
C {ipin.sym} -560 -120 0 0 {name=p8 lab=DF2}
C {ipin.sym} -560 -80 0 0 {name=p9 lab=DF3}
C {ipin.sym} -560 -40 0 0 {name=p10 lab=DF4}
C {ipin.sym} -560 0 0 0 {name=p11 lab=DF5}
C {ipin.sym} -560 40 0 0 {name=p12 lab=DF6}
C {opin.sym} -560 80 0 0 {name=p13 lab=OUT}
C {iopin.sym} -560 120 0 1 {name=p14 lab=VDD}
C {iopin.sym} -560 160 0 1 {name=p15 lab=VSS}
