v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -360 0 0 {name=MP_RECEIVER
l=0.13u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -240 0 0 {name=MN_RECEIVER
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -620 -360 -640 -360 {lab=IN}
N -640 -360 -640 -240 {lab=IN}
N -640 -240 -620 -240 {lab=IN}
N -680 -300 -640 -300 {lab=IN}
N -580 -330 -580 -270 {lab=receiver}
N -580 -300 -520 -300 {lab=receiver}
N -580 -390 -580 -410 {lab=VDD}
C {lab_pin.sym} -580 -410 0 1 {name=l101 sig_type=std_logic lab=VDD}
N -580 -360 -550 -360 {lab=VDD}
C {lab_pin.sym} -550 -360 0 1 {name=l102 sig_type=std_logic lab=VDD}
N -580 -210 -580 -190 {lab=VSS}
C {lab_pin.sym} -580 -190 0 1 {name=l103 sig_type=std_logic lab=VSS}
N -580 -240 -550 -240 {lab=VSS}
C {lab_pin.sym} -550 -240 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {ipin.sym} -680 -300 0 0 {name=p105 lab=IN}
C {lab_pin.sym} -520 -300 0 1 {name=l106 sig_type=std_logic lab=receiver}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -360 0 0 {name=MP_PREDRIVER
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=MN_PREDRIVER
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -320 -360 -340 -360 {lab=receiver}
N -340 -360 -340 -240 {lab=receiver}
N -340 -240 -320 -240 {lab=receiver}
N -380 -300 -340 -300 {lab=receiver}
N -280 -330 -280 -270 {lab=predriver}
N -280 -300 -220 -300 {lab=predriver}
N -280 -390 -280 -410 {lab=VDD}
C {lab_pin.sym} -280 -410 0 1 {name=l107 sig_type=std_logic lab=VDD}
N -280 -360 -250 -360 {lab=VDD}
C {lab_pin.sym} -250 -360 0 1 {name=l108 sig_type=std_logic lab=VDD}
N -280 -210 -280 -190 {lab=VSS}
C {lab_pin.sym} -280 -190 0 1 {name=l109 sig_type=std_logic lab=VSS}
N -280 -240 -250 -240 {lab=VSS}
C {lab_pin.sym} -250 -240 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -300 0 0 {name=l111 sig_type=std_logic lab=receiver}
C {lab_pin.sym} -220 -300 0 1 {name=l112 sig_type=std_logic lab=predriver}
T {Receiver, predriver, input, first and trunk inverters} -720 -520 0 0 0.3 0.3 {}
T {Row inverters, one per core row. Each output is named after the first leaf of its row} 1080 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MP_INPUT
l=0.13u
w=36u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MN_INPUT
l=0.13u
w=15u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -360 -40 -360 {lab=predriver}
N -40 -360 -40 -240 {lab=predriver}
N -40 -240 -20 -240 {lab=predriver}
N -80 -300 -40 -300 {lab=predriver}
N 20 -330 20 -270 {lab=input}
N 20 -300 80 -300 {lab=input}
N 20 -390 20 -410 {lab=VDD}
C {lab_pin.sym} 20 -410 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -360 50 -360 {lab=VDD}
C {lab_pin.sym} 50 -360 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -210 20 -190 {lab=VSS}
C {lab_pin.sym} 20 -190 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 -240 50 -240 {lab=VSS}
C {lab_pin.sym} 50 -240 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -300 0 0 {name=l5 sig_type=std_logic lab=predriver}
C {lab_pin.sym} 80 -300 0 1 {name=l6 sig_type=std_logic lab=input}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=MP_FIRST
l=0.13u
w=94.5u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=MN_FIRST
l=0.13u
w=40u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -360 260 -360 {lab=input}
N 260 -360 260 -240 {lab=input}
N 260 -240 280 -240 {lab=input}
N 220 -300 260 -300 {lab=input}
N 320 -330 320 -270 {lab=first}
N 320 -300 380 -300 {lab=first}
N 320 -390 320 -410 {lab=VDD}
C {lab_pin.sym} 320 -410 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 320 -360 350 -360 {lab=VDD}
C {lab_pin.sym} 350 -360 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 320 -210 320 -190 {lab=VSS}
C {lab_pin.sym} 320 -190 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 320 -240 350 -240 {lab=VSS}
C {lab_pin.sym} 350 -240 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -300 0 0 {name=l11 sig_type=std_logic lab=input}
C {lab_pin.sym} 380 -300 0 1 {name=l12 sig_type=std_logic lab=first}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=MP_TRUNK
l=0.13u
w=189u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=MN_TRUNK
l=0.13u
w=80u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 -360 560 -360 {lab=first}
N 560 -360 560 -240 {lab=first}
N 560 -240 580 -240 {lab=first}
N 520 -300 560 -300 {lab=first}
N 620 -330 620 -270 {lab=trunk}
N 620 -300 680 -300 {lab=trunk}
N 620 -390 620 -410 {lab=VDD}
C {lab_pin.sym} 620 -410 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 620 -360 650 -360 {lab=VDD}
C {lab_pin.sym} 650 -360 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 620 -210 620 -190 {lab=VSS}
C {lab_pin.sym} 620 -190 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 620 -240 650 -240 {lab=VSS}
C {lab_pin.sym} 650 -240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 0 0 {name=l17 sig_type=std_logic lab=first}
C {lab_pin.sym} 680 -300 0 1 {name=l18 sig_type=std_logic lab=trunk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -360 0 0 {name=MP_ROW0
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -240 0 0 {name=MN_ROW0
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 -360 1260 -360 {lab=trunk}
N 1260 -360 1260 -240 {lab=trunk}
N 1260 -240 1280 -240 {lab=trunk}
N 1220 -300 1260 -300 {lab=trunk}
N 1320 -330 1320 -270 {lab=LEAF0}
N 1320 -300 1380 -300 {lab=LEAF0}
N 1320 -390 1320 -410 {lab=VDD}
C {lab_pin.sym} 1320 -410 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1320 -360 1350 -360 {lab=VDD}
C {lab_pin.sym} 1350 -360 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 1320 -210 1320 -190 {lab=VSS}
C {lab_pin.sym} 1320 -190 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1320 -240 1350 -240 {lab=VSS}
C {lab_pin.sym} 1350 -240 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 0 0 {name=l23 sig_type=std_logic lab=trunk}
C {opin.sym} 1380 -300 0 0 {name=p24 lab=LEAF0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=MP_ROW1
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=MN_ROW1
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 -360 1560 -360 {lab=trunk}
N 1560 -360 1560 -240 {lab=trunk}
N 1560 -240 1580 -240 {lab=trunk}
N 1520 -300 1560 -300 {lab=trunk}
N 1620 -330 1620 -270 {lab=LEAF8}
N 1620 -300 1680 -300 {lab=LEAF8}
N 1620 -390 1620 -410 {lab=VDD}
C {lab_pin.sym} 1620 -410 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 1620 -360 1650 -360 {lab=VDD}
C {lab_pin.sym} 1650 -360 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1620 -210 1620 -190 {lab=VSS}
C {lab_pin.sym} 1620 -190 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1620 -240 1650 -240 {lab=VSS}
C {lab_pin.sym} 1650 -240 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -300 0 0 {name=l29 sig_type=std_logic lab=trunk}
C {opin.sym} 1680 -300 0 0 {name=p30 lab=LEAF8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -360 0 0 {name=MP_ROW2
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -240 0 0 {name=MN_ROW2
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1880 -360 1860 -360 {lab=trunk}
N 1860 -360 1860 -240 {lab=trunk}
N 1860 -240 1880 -240 {lab=trunk}
N 1820 -300 1860 -300 {lab=trunk}
N 1920 -330 1920 -270 {lab=LEAF16}
N 1920 -300 1980 -300 {lab=LEAF16}
N 1920 -390 1920 -410 {lab=VDD}
C {lab_pin.sym} 1920 -410 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1920 -360 1950 -360 {lab=VDD}
C {lab_pin.sym} 1950 -360 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 1920 -210 1920 -190 {lab=VSS}
C {lab_pin.sym} 1920 -190 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1920 -240 1950 -240 {lab=VSS}
C {lab_pin.sym} 1950 -240 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 0 {name=l35 sig_type=std_logic lab=trunk}
C {opin.sym} 1980 -300 0 0 {name=p36 lab=LEAF16}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -360 0 0 {name=MP_ROW3
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -240 0 0 {name=MN_ROW3
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 -360 2160 -360 {lab=trunk}
N 2160 -360 2160 -240 {lab=trunk}
N 2160 -240 2180 -240 {lab=trunk}
N 2120 -300 2160 -300 {lab=trunk}
N 2220 -330 2220 -270 {lab=LEAF24}
N 2220 -300 2280 -300 {lab=LEAF24}
N 2220 -390 2220 -410 {lab=VDD}
C {lab_pin.sym} 2220 -410 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 2220 -360 2250 -360 {lab=VDD}
C {lab_pin.sym} 2250 -360 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 2220 -210 2220 -190 {lab=VSS}
C {lab_pin.sym} 2220 -190 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 2220 -240 2250 -240 {lab=VSS}
C {lab_pin.sym} 2250 -240 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -300 0 0 {name=l41 sig_type=std_logic lab=trunk}
C {opin.sym} 2280 -300 0 0 {name=p42 lab=LEAF24}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -40 0 0 {name=MP_ROW4
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=MN_ROW4
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 -40 1260 -40 {lab=trunk}
N 1260 -40 1260 80 {lab=trunk}
N 1260 80 1280 80 {lab=trunk}
N 1220 20 1260 20 {lab=trunk}
N 1320 -10 1320 50 {lab=LEAF32}
N 1320 20 1380 20 {lab=LEAF32}
N 1320 -70 1320 -90 {lab=VDD}
C {lab_pin.sym} 1320 -90 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1320 -40 1350 -40 {lab=VDD}
C {lab_pin.sym} 1350 -40 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 1320 110 1320 130 {lab=VSS}
C {lab_pin.sym} 1320 130 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1320 80 1350 80 {lab=VSS}
C {lab_pin.sym} 1350 80 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 20 0 0 {name=l47 sig_type=std_logic lab=trunk}
C {opin.sym} 1380 20 0 0 {name=p48 lab=LEAF32}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=MP_ROW5
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 80 0 0 {name=MN_ROW5
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 -40 1560 -40 {lab=trunk}
N 1560 -40 1560 80 {lab=trunk}
N 1560 80 1580 80 {lab=trunk}
N 1520 20 1560 20 {lab=trunk}
N 1620 -10 1620 50 {lab=LEAF40}
N 1620 20 1680 20 {lab=LEAF40}
N 1620 -70 1620 -90 {lab=VDD}
C {lab_pin.sym} 1620 -90 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1620 -40 1650 -40 {lab=VDD}
C {lab_pin.sym} 1650 -40 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 1620 110 1620 130 {lab=VSS}
C {lab_pin.sym} 1620 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1620 80 1650 80 {lab=VSS}
C {lab_pin.sym} 1650 80 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 20 0 0 {name=l53 sig_type=std_logic lab=trunk}
C {opin.sym} 1680 20 0 0 {name=p54 lab=LEAF40}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -40 0 0 {name=MP_ROW6
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 80 0 0 {name=MN_ROW6
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1880 -40 1860 -40 {lab=trunk}
N 1860 -40 1860 80 {lab=trunk}
N 1860 80 1880 80 {lab=trunk}
N 1820 20 1860 20 {lab=trunk}
N 1920 -10 1920 50 {lab=LEAF48}
N 1920 20 1980 20 {lab=LEAF48}
N 1920 -70 1920 -90 {lab=VDD}
C {lab_pin.sym} 1920 -90 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 1920 -40 1950 -40 {lab=VDD}
C {lab_pin.sym} 1950 -40 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 1920 110 1920 130 {lab=VSS}
C {lab_pin.sym} 1920 130 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1920 80 1950 80 {lab=VSS}
C {lab_pin.sym} 1950 80 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 20 0 0 {name=l59 sig_type=std_logic lab=trunk}
C {opin.sym} 1980 20 0 0 {name=p60 lab=LEAF48}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -40 0 0 {name=MP_ROW7
l=0.13u
w=45.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=MN_ROW7
l=0.13u
w=21u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 -40 2160 -40 {lab=trunk}
N 2160 -40 2160 80 {lab=trunk}
N 2160 80 2180 80 {lab=trunk}
N 2120 20 2160 20 {lab=trunk}
N 2220 -10 2220 50 {lab=LEAF56}
N 2220 20 2280 20 {lab=LEAF56}
N 2220 -70 2220 -90 {lab=VDD}
C {lab_pin.sym} 2220 -90 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 2220 -40 2250 -40 {lab=VDD}
C {lab_pin.sym} 2250 -40 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 2220 110 2220 130 {lab=VSS}
C {lab_pin.sym} 2220 130 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2220 80 2250 80 {lab=VSS}
C {lab_pin.sym} 2250 80 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 20 0 0 {name=l65 sig_type=std_logic lab=trunk}
C {opin.sym} 2280 20 0 0 {name=p66 lab=LEAF56}
C {iopin.sym} -120 -100 0 1 {name=p67 lab=VDD}
N -120 -100 -60 -100 {lab=VDD}
C {lab_pin.sym} -60 -100 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {iopin.sym} -120 -20 0 1 {name=p69 lab=VSS}
N -120 -20 -60 -20 {lab=VSS}
C {lab_pin.sym} -60 -20 0 1 {name=l70 sig_type=std_logic lab=VSS}
