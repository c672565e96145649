v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 7 -120 -70 -100 -70 {}
L 7 -120 -50 -100 -50 {}
L 7 -120 -30 -100 -30 {}
L 7 -120 -10 -100 -10 {}
L 7 -120 10 -100 10 {}
L 7 -120 30 -100 30 {}
L 7 -120 50 -100 50 {}
L 7 -120 70 -100 70 {}
L 7 100 -70 120 -70 {}
L 7 100 -50 120 -50 {}
L 7 100 -30 120 -30 {}
L 7 100 -10 120 -10 {}
L 7 100 10 120 10 {}
L 7 100 30 120 30 {}
L 7 100 50 120 50 {}
L 7 100 70 120 70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=TOP dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=A0 dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=A1[1:0] dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=A2[3:0] dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=A3[7:0] dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=A4[15:0] dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=A5[31:0] dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=PROBE_A dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=B0 dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=B1[1:0] dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=B2[3:0] dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=B3[7:0] dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=B4[15:0] dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=B5[31:0] dir=inout}
B 5 117.5 47.5 122.5 52.5 {name=PROBE_B dir=inout}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
T {TOP} -95 -76 0 0 0.2 0.2 {}
T {A0} -95 -56 0 0 0.2 0.2 {}
T {A1[1:0]} -95 -36 0 0 0.2 0.2 {}
T {A2[3:0]} -95 -16 0 0 0.2 0.2 {}
T {A3[7:0]} -95 4 0 0 0.2 0.2 {}
T {A4[15:0]} -95 24 0 0 0.2 0.2 {}
T {A5[31:0]} -95 44 0 0 0.2 0.2 {}
T {PROBE_A} -95 64 0 0 0.2 0.2 {}
T {B0} 95 -76 0 1 0.2 0.2 {}
T {B1[1:0]} 95 -56 0 1 0.2 0.2 {}
T {B2[3:0]} 95 -36 0 1 0.2 0.2 {}
T {B3[7:0]} 95 -16 0 1 0.2 0.2 {}
T {B4[15:0]} 95 4 0 1 0.2 0.2 {}
T {B5[31:0]} 95 24 0 1 0.2 0.2 {}
T {PROBE_B} 95 44 0 1 0.2 0.2 {}
T {VSS} 95 64 0 1 0.2 0.2 {}
T {@symname} -50 -115 0 0 0.3 0.3 {}
T {@name} 105 -115 0 0 0.25 0.25 {}
