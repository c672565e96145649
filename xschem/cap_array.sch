v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Half A, bit k has 2^k units, probe on the right} -40 -330 0 0 0.3 0.3 {}
T {Half B, bit k has 2^k units, probe on the right} -40 -70 0 0 0.3 0.3 {}
T {Dummy ring, both plates on VSS} -40 190 0 0 0.3 0.3 {}
N 0 -260 0 -230 {lab=TOP}
N 0 -170 0 -140 {lab=A0}
N 160 -260 160 -230 {lab=TOP}
N 160 -170 160 -140 {lab=A1[1:0]}
N 320 -260 320 -230 {lab=TOP}
N 320 -170 320 -140 {lab=A2[3:0]}
N 480 -260 480 -230 {lab=TOP}
N 480 -170 480 -140 {lab=A3[7:0]}
N 640 -260 640 -230 {lab=TOP}
N 640 -170 640 -140 {lab=A4[15:0]}
N 800 -260 800 -230 {lab=TOP}
N 800 -170 800 -140 {lab=A5[31:0]}
N 960 -260 960 -230 {lab=VSS}
N 960 -170 960 -140 {lab=PROBE_A}
N 0 0 0 30 {lab=TOP}
N 0 90 0 120 {lab=B0}
N 160 0 160 30 {lab=TOP}
N 160 90 160 120 {lab=B1[1:0]}
N 320 0 320 30 {lab=TOP}
N 320 90 320 120 {lab=B2[3:0]}
N 480 0 480 30 {lab=TOP}
N 480 90 480 120 {lab=B3[7:0]}
N 640 0 640 30 {lab=TOP}
N 640 90 640 120 {lab=B4[15:0]}
N 800 0 800 30 {lab=TOP}
N 800 90 800 120 {lab=B5[31:0]}
N 960 0 960 30 {lab=VSS}
N 960 90 960 120 {lab=PROBE_B}
N 0 260 0 290 {lab=VSS}
N 0 350 0 380 {lab=VSS}
C {cmim_unit.sym} 0 -200 0 0 {name=CA0}
C {lab_pin.sym} 0 -260 3 1 {name=l_CA0_p lab=TOP}
C {lab_pin.sym} 0 -140 1 1 {name=l_CA0_m lab=A0}
C {cmim_unit.sym} 160 -200 0 0 {name=CA1[1:0]}
C {lab_pin.sym} 160 -260 3 1 {name=l_CA1_p lab=TOP}
C {lab_pin.sym} 160 -140 1 1 {name=l_CA1_m lab=A1[1:0]}
C {cmim_unit.sym} 320 -200 0 0 {name=CA2[3:0]}
C {lab_pin.sym} 320 -260 3 1 {name=l_CA2_p lab=TOP}
C {lab_pin.sym} 320 -140 1 1 {name=l_CA2_m lab=A2[3:0]}
C {cmim_unit.sym} 480 -200 0 0 {name=CA3[7:0]}
C {lab_pin.sym} 480 -260 3 1 {name=l_CA3_p lab=TOP}
C {lab_pin.sym} 480 -140 1 1 {name=l_CA3_m lab=A3[7:0]}
C {cmim_unit.sym} 640 -200 0 0 {name=CA4[15:0]}
C {lab_pin.sym} 640 -260 3 1 {name=l_CA4_p lab=TOP}
C {lab_pin.sym} 640 -140 1 1 {name=l_CA4_m lab=A4[15:0]}
C {cmim_unit.sym} 800 -200 0 0 {name=CA5[31:0]}
C {lab_pin.sym} 800 -260 3 1 {name=l_CA5_p lab=TOP}
C {lab_pin.sym} 800 -140 1 1 {name=l_CA5_m lab=A5[31:0]}
C {cmim_unit.sym} 960 -200 0 0 {name=CPA}
C {lab_pin.sym} 960 -260 3 1 {name=l_CPA_p lab=VSS}
C {lab_pin.sym} 960 -140 1 1 {name=l_CPA_m lab=PROBE_A}
C {cmim_unit.sym} 0 60 0 0 {name=CB0}
C {lab_pin.sym} 0 0 3 1 {name=l_CB0_p lab=TOP}
C {lab_pin.sym} 0 120 1 1 {name=l_CB0_m lab=B0}
C {cmim_unit.sym} 160 60 0 0 {name=CB1[1:0]}
C {lab_pin.sym} 160 0 3 1 {name=l_CB1_p lab=TOP}
C {lab_pin.sym} 160 120 1 1 {name=l_CB1_m lab=B1[1:0]}
C {cmim_unit.sym} 320 60 0 0 {name=CB2[3:0]}
C {lab_pin.sym} 320 0 3 1 {name=l_CB2_p lab=TOP}
C {lab_pin.sym} 320 120 1 1 {name=l_CB2_m lab=B2[3:0]}
C {cmim_unit.sym} 480 60 0 0 {name=CB3[7:0]}
C {lab_pin.sym} 480 0 3 1 {name=l_CB3_p lab=TOP}
C {lab_pin.sym} 480 120 1 1 {name=l_CB3_m lab=B3[7:0]}
C {cmim_unit.sym} 640 60 0 0 {name=CB4[15:0]}
C {lab_pin.sym} 640 0 3 1 {name=l_CB4_p lab=TOP}
C {lab_pin.sym} 640 120 1 1 {name=l_CB4_m lab=B4[15:0]}
C {cmim_unit.sym} 800 60 0 0 {name=CB5[31:0]}
C {lab_pin.sym} 800 0 3 1 {name=l_CB5_p lab=TOP}
C {lab_pin.sym} 800 120 1 1 {name=l_CB5_m lab=B5[31:0]}
C {cmim_unit.sym} 960 60 0 0 {name=CPB}
C {lab_pin.sym} 960 0 3 1 {name=l_CPB_p lab=VSS}
C {lab_pin.sym} 960 120 1 1 {name=l_CPB_m lab=PROBE_B}
C {cmim_unit.sym} 0 320 0 0 {name=CD[51:0]}
C {lab_pin.sym} 0 260 3 1 {name=l_CD_p lab=VSS}
C {lab_pin.sym} 0 380 1 1 {name=l_CD_m lab=VSS}
C {iopin.sym} -300 -320 0 1 {name=p1 lab=TOP}
C {iopin.sym} -300 -280 0 1 {name=p2 lab=A0}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=A1[1:0]}
C {iopin.sym} -300 -200 0 1 {name=p4 lab=A2[3:0]}
C {iopin.sym} -300 -160 0 1 {name=p5 lab=A3[7:0]}
C {iopin.sym} -300 -120 0 1 {name=p6 lab=A4[15:0]}
C {iopin.sym} -300 -80 0 1 {name=p7 lab=A5[31:0]}
C {iopin.sym} -300 -40 0 1 {name=p8 lab=PROBE_A}
C {iopin.sym} -300 0 0 1 {name=p9 lab=B0}
C {iopin.sym} -300 40 0 1 {name=p10 lab=B1[1:0]}
C {iopin.sym} -300 80 0 1 {name=p11 lab=B2[3:0]}
C {iopin.sym} -300 120 0 1 {name=p12 lab=B3[7:0]}
C {iopin.sym} -300 160 0 1 {name=p13 lab=B4[15:0]}
C {iopin.sym} -300 200 0 1 {name=p14 lab=B5[31:0]}
C {iopin.sym} -300 240 0 1 {name=p15 lab=PROBE_B}
C {iopin.sym} -300 280 0 1 {name=p16 lab=VSS}
