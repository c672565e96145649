v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND2, LO next to drive, EN next to VSS} -80 -330 0 0 0.3 0.3 {}
T {Taper of three inverters to the unit's bottom plate} 300 -330 0 0 0.3 0.3 {}
N -140 -260 20 -260 {lab=VDD}
N 20 -260 180 -260 {lab=VDD}
N 180 -260 380 -260 {lab=VDD}
N 380 -260 580 -260 {lab=VDD}
N 580 -260 780 -260 {lab=VDD}
N 20 -260 20 -230 {lab=VDD}
N 180 -260 180 -230 {lab=VDD}
N 380 -260 380 -230 {lab=VDD}
N 580 -260 580 -230 {lab=VDD}
N 780 -260 780 -230 {lab=VDD}
N 20 -200 50 -200 {lab=VDD}
N 180 -200 210 -200 {lab=VDD}
N 380 -200 410 -200 {lab=VDD}
N 580 -200 610 -200 {lab=VDD}
N 780 -200 810 -200 {lab=VDD}
N -140 -140 -60 -140 {lab=LO}
N -60 -200 -60 -140 {lab=LO}
N -60 -140 -60 -80 {lab=LO}
N -60 -200 -20 -200 {lab=LO}
N -60 -80 -20 -80 {lab=LO}
N 100 -200 140 -200 {lab=EN}
N -140 20 -20 20 {lab=EN}
N 20 -170 20 -140 {lab=drive}
N 20 -140 20 -110 {lab=drive}
N 180 -170 180 -140 {lab=drive}
N 20 -140 180 -140 {lab=drive}
N 180 -140 340 -140 {lab=drive}
N 340 -200 340 -140 {lab=drive}
N 340 -140 340 20 {lab=drive}
N 20 -50 20 -10 {lab=mid}
N 20 -80 50 -80 {lab=VSS}
N 20 20 50 20 {lab=VSS}
N 380 20 410 20 {lab=VSS}
N 580 20 610 20 {lab=VSS}
N 780 20 810 20 {lab=VSS}
N 380 -170 380 -80 {lab=first}
N 380 -80 380 -10 {lab=first}
N 380 -80 540 -80 {lab=first}
N 540 -200 540 -80 {lab=first}
N 540 -80 540 20 {lab=first}
N 580 -170 580 -80 {lab=second}
N 580 -80 580 -10 {lab=second}
N 580 -80 740 -80 {lab=second}
N 740 -200 740 -80 {lab=second}
N 740 -80 740 20 {lab=second}
N 780 -170 780 -80 {lab=OUT}
N 780 -80 780 -10 {lab=OUT}
N 780 -80 880 -80 {lab=OUT}
N 20 50 20 160 {lab=VSS}
N 380 50 380 160 {lab=VSS}
N 580 50 580 160 {lab=VSS}
N 780 50 780 160 {lab=VSS}
N -140 160 20 160 {lab=VSS}
N 20 160 380 160 {lab=VSS}
N 380 160 580 160 {lab=VSS}
N 580 160 780 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP_LO
l=0.13u
w=6.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=MP_EN
l=0.13u
w=6.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MN_LO
l=0.13u
w=5.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MN_EN
l=0.13u
w=5.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=MP_FIRST
l=0.13u
w=12.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 20 0 0 {name=MN_FIRST
l=0.13u
w=5.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MP_SECOND
l=0.13u
w=24.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MN_SECOND
l=0.13u
w=10.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=MP_OUT
l=0.13u
w=48.0u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 20 0 0 {name=MN_OUT
l=0.13u
w=20.0u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 50 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 610 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 20 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 20 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -200 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_wire.sym} 260 -140 0 0 {name=l8 sig_type=std_logic lab=drive}
C {lab_wire.sym} 20 -30 3 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_wire.sym} 460 -80 0 0 {name=l14 sig_type=std_logic lab=first}
C {lab_wire.sym} 660 -80 0 0 {name=l15 sig_type=std_logic lab=second}
C {ipin.sym} -140 -140 0 0 {name=p1 lab=LO}
C {ipin.sym} -140 20 0 0 {name=p2 lab=EN}
C {opin.sym} 880 -80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -140 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -140 160 0 1 {name=p5 lab=VSS}
