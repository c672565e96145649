v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 7 -80 0 -60 0 {}
L 7 60 -80 80 -80 {}
L 7 60 -60 80 -60 {}
L 7 60 -40 80 -40 {}
L 7 60 -20 80 -20 {}
L 7 60 0 80 0 {}
L 7 60 20 80 20 {}
L 7 60 40 80 40 {}
L 7 60 60 80 60 {}
L 7 0 -130 0 -110 {}
L 7 0 110 0 130 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=LEAF0 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=LEAF8 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=LEAF16 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=LEAF24 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=LEAF32 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=LEAF40 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=LEAF48 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=LEAF56 dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {LEAF0} 55 -86 0 1 0.2 0.2 {}
T {LEAF8} 55 -66 0 1 0.2 0.2 {}
T {LEAF16} 55 -46 0 1 0.2 0.2 {}
T {LEAF24} 55 -26 0 1 0.2 0.2 {}
T {LEAF32} 55 -6 0 1 0.2 0.2 {}
T {LEAF40} 55 14 0 1 0.2 0.2 {}
T {LEAF48} 55 34 0 1 0.2 0.2 {}
T {LEAF56} 55 54 0 1 0.2 0.2 {}
T {VDD} 5 -106 0 0 0.2 0.2 {}
T {VSS} 5 94 0 0 0.2 0.2 {}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} 65 -125 0 0 0.25 0.25 {}
