v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse stage: MSC0 always on, MSC1 to MSC4 on DC0 to DC3} -300 120 0 0 0.3 0.3 {}
T {Fine stage: MSF0 always on, MSF1 to MSF7 on DF0 to DF6} 920 120 0 0 0.3 0.3 {}
T {Starving widths follow eq. 3.16 (the thesis, section 3.2.2) and match alfscpaprims.tuner} -560 220 0 0 0.3 0.3 {}
N 20 -330 20 -350 {lab=VDD}
N 20 -270 20 -250 {lab=XC}
N -20 -300 -40 -300 {lab=IN}
N 20 -300 50 -300 {lab=VDD}
N 20 -190 20 -210 {lab=XC}
N 20 -130 20 -110 {lab=SC}
N -20 -160 -40 -160 {lab=IN}
N 20 -160 50 -160 {lab=VSS}
N -260 -10 -260 -30 {lab=SC}
N -260 50 -260 70 {lab=VSS}
N -300 20 -320 20 {lab=VDD}
N -260 20 -230 20 {lab=VSS}
N -120 -10 -120 -30 {lab=SC}
N -120 50 -120 70 {lab=VSS}
N -160 20 -180 20 {lab=DC0}
N -120 20 -90 20 {lab=VSS}
N 20 -10 20 -30 {lab=SC}
N 20 50 20 70 {lab=VSS}
N -20 20 -40 20 {lab=DC1}
N 20 20 50 20 {lab=VSS}
N 160 -10 160 -30 {lab=SC}
N 160 50 160 70 {lab=VSS}
N 120 20 100 20 {lab=DC2}
N 160 20 190 20 {lab=VSS}
N 300 -10 300 -30 {lab=SC}
N 300 50 300 70 {lab=VSS}
N 260 20 240 20 {lab=DC3}
N 300 20 330 20 {lab=VSS}
N 550 -330 550 -350 {lab=VDD}
N 550 -270 550 -250 {lab=YC}
N 510 -300 490 -300 {lab=XC}
N 550 -300 580 -300 {lab=VDD}
N 550 -190 550 -210 {lab=YC}
N 550 -130 550 -110 {lab=VSS}
N 510 -160 490 -160 {lab=XC}
N 550 -160 580 -160 {lab=VSS}
N 1240 -330 1240 -350 {lab=VDD}
N 1240 -270 1240 -250 {lab=XF}
N 1200 -300 1180 -300 {lab=YC}
N 1240 -300 1270 -300 {lab=VDD}
N 1240 -190 1240 -210 {lab=XF}
N 1240 -130 1240 -110 {lab=SF}
N 1200 -160 1180 -160 {lab=YC}
N 1240 -160 1270 -160 {lab=VSS}
N 750 -10 750 -30 {lab=SF}
N 750 50 750 70 {lab=VSS}
N 710 20 690 20 {lab=VDD}
N 750 20 780 20 {lab=VSS}
N 890 -10 890 -30 {lab=SF}
N 890 50 890 70 {lab=VSS}
N 850 20 830 20 {lab=DF0}
N 890 20 920 20 {lab=VSS}
N 1030 -10 1030 -30 {lab=SF}
N 1030 50 1030 70 {lab=VSS}
N 990 20 970 20 {lab=DF1}
N 1030 20 1060 20 {lab=VSS}
N 1170 -10 1170 -30 {lab=SF}
N 1170 50 1170 70 {lab=VSS}
N 1130 20 1110 20 {lab=DF2}
N 1170 20 1200 20 {lab=VSS}
N 1310 -10 1310 -30 {lab=SF}
N 1310 50 1310 70 {lab=VSS}
N 1270 20 1250 20 {lab=DF3}
N 1310 20 1340 20 {lab=VSS}
N 1450 -10 1450 -30 {lab=SF}
N 1450 50 1450 70 {lab=VSS}
N 1410 20 1390 20 {lab=DF4}
N 1450 20 1480 20 {lab=VSS}
N 1590 -10 1590 -30 {lab=SF}
N 1590 50 1590 70 {lab=VSS}
N 1550 20 1530 20 {lab=DF5}
N 1590 20 1620 20 {lab=VSS}
N 1730 -10 1730 -30 {lab=SF}
N 1730 50 1730 70 {lab=VSS}
N 1690 20 1670 20 {lab=DF6}
N 1730 20 1760 20 {lab=VSS}
N 1980 -330 1980 -350 {lab=VDD}
N 1980 -270 1980 -250 {lab=OUT}
N 1940 -300 1920 -300 {lab=XF}
N 1980 -300 2010 -300 {lab=VDD}
N 1980 -190 1980 -210 {lab=OUT}
N 1980 -130 1980 -110 {lab=VSS}
N 1940 -160 1920 -160 {lab=XF}
N 1980 -160 2010 -160 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPC
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l2 sig_type=std_logic lab=XC}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 50 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MNC
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=XC}
C {lab_pin.sym} 20 -110 0 1 {name=l6 sig_type=std_logic lab=SC}
C {lab_pin.sym} -40 -160 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 50 -160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 20 0 0 {name=MSC0
l=0.45u
w=3.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -260 -30 0 1 {name=l9 sig_type=std_logic lab=SC}
C {lab_pin.sym} -260 70 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 20 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -230 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 20 0 0 {name=MSC1
l=0.45u
w=0.65u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -120 -30 0 1 {name=l13 sig_type=std_logic lab=SC}
C {lab_pin.sym} -120 70 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 20 0 0 {name=l15 sig_type=std_logic lab=DC0}
C {lab_pin.sym} -90 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MSC2
l=0.45u
w=0.975u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=SC}
C {lab_pin.sym} 20 70 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 20 0 0 {name=l19 sig_type=std_logic lab=DC1}
C {lab_pin.sym} 50 20 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 20 0 0 {name=MSC3
l=0.45u
w=1.625u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -30 0 1 {name=l21 sig_type=std_logic lab=SC}
C {lab_pin.sym} 160 70 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 20 0 0 {name=l23 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 190 20 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 20 0 0 {name=MSC4
l=0.45u
w=3.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 1 {name=l25 sig_type=std_logic lab=SC}
C {lab_pin.sym} 300 70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 20 0 0 {name=l27 sig_type=std_logic lab=DC3}
C {lab_pin.sym} 330 20 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -300 0 0 {name=MR1P
l=0.13u
w=5.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 550 -350 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 -250 0 1 {name=l30 sig_type=std_logic lab=YC}
C {lab_pin.sym} 490 -300 0 0 {name=l31 sig_type=std_logic lab=XC}
C {lab_pin.sym} 580 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 -160 0 0 {name=MR1N
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 550 -210 0 1 {name=l33 sig_type=std_logic lab=YC}
C {lab_pin.sym} 550 -110 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 -160 0 0 {name=l35 sig_type=std_logic lab=XC}
C {lab_pin.sym} 580 -160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=MPF
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -350 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 -250 0 1 {name=l38 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1180 -300 0 0 {name=l39 sig_type=std_logic lab=YC}
C {lab_pin.sym} 1270 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -160 0 0 {name=MNF
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -210 0 1 {name=l41 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1240 -110 0 1 {name=l42 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1180 -160 0 0 {name=l43 sig_type=std_logic lab=YC}
C {lab_pin.sym} 1270 -160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 20 0 0 {name=MSF0
l=0.45u
w=11.055u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 750 -30 0 1 {name=l45 sig_type=std_logic lab=SF}
C {lab_pin.sym} 750 70 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 20 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 20 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 20 0 0 {name=MSF1
l=0.45u
w=0.65u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 890 -30 0 1 {name=l49 sig_type=std_logic lab=SF}
C {lab_pin.sym} 890 70 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 20 0 0 {name=l51 sig_type=std_logic lab=DF0}
C {lab_pin.sym} 920 20 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 20 0 0 {name=MSF2
l=0.45u
w=0.73u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1030 -30 0 1 {name=l53 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1030 70 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 20 0 0 {name=l55 sig_type=std_logic lab=DF1}
C {lab_pin.sym} 1060 20 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 20 0 0 {name=MSF3
l=0.45u
w=0.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -30 0 1 {name=l57 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1170 70 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 20 0 0 {name=l59 sig_type=std_logic lab=DF2}
C {lab_pin.sym} 1200 20 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 20 0 0 {name=MSF4
l=0.45u
w=0.945u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1310 -30 0 1 {name=l61 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1310 70 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 20 0 0 {name=l63 sig_type=std_logic lab=DF3}
C {lab_pin.sym} 1340 20 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 20 0 0 {name=MSF5
l=0.45u
w=1.095u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 -30 0 1 {name=l65 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1450 70 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1390 20 0 0 {name=l67 sig_type=std_logic lab=DF4}
C {lab_pin.sym} 1480 20 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 20 0 0 {name=MSF6
l=0.45u
w=1.275u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1590 -30 0 1 {name=l69 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1590 70 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1530 20 0 0 {name=l71 sig_type=std_logic lab=DF5}
C {lab_pin.sym} 1620 20 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 20 0 0 {name=MSF7
l=0.45u
w=1.505u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1730 -30 0 1 {name=l73 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1730 70 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 20 0 0 {name=l75 sig_type=std_logic lab=DF6}
C {lab_pin.sym} 1760 20 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MR2P
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -350 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -250 0 1 {name=l78 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1920 -300 0 0 {name=l79 sig_type=std_logic lab=XF}
C {lab_pin.sym} 2010 -300 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -160 0 0 {name=MR2N
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -210 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 -110 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -160 0 0 {name=l83 sig_type=std_logic lab=XF}
C {lab_pin.sym} 2010 -160 0 1 {name=l84 sig_type=std_logic lab=VSS}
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
