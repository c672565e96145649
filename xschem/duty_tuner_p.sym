v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -60 140 -60 {}
L 4 140 -60 140 60 {}
L 4 -140 60 140 60 {}
L 4 -140 -60 -140 60 {}
L 7 -160 0 -140 0 {}
L 7 140 0 160 0 {}
L 7 0 -80 0 -60 {}
L 7 120 60 120 80 {}
L 7 -120 60 -120 80 {}
L 7 -100 60 -100 80 {}
L 7 -80 60 -80 80 {}
L 7 -60 60 -60 80 {}
L 7 -40 60 -40 80 {}
L 7 -20 60 -20 80 {}
L 7 0 60 0 80 {}
L 7 20 60 20 80 {}
L 7 40 60 40 80 {}
L 7 60 60 60 80 {}
L 7 80 60 80 80 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=IN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=DC0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=DC1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=DC2 dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=DC3 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=DF0 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=DF1 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=DF2 dir=in}
B 5 17.5 77.5 22.5 82.5 {name=DF3 dir=in}
B 5 37.5 77.5 42.5 82.5 {name=DF4 dir=in}
B 5 57.5 77.5 62.5 82.5 {name=DF5 dir=in}
B 5 77.5 77.5 82.5 82.5 {name=DF6 dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
T {IN} -135 -6 0 0 0.2 0.2 {}
T {OUT} 135 -6 0 1 0.2 0.2 {}
T {VDD} 5 -56 0 0 0.2 0.2 {}
T {DC0} -124 55 3 0 0.15 0.15 {}
T {DC1} -104 55 3 0 0.15 0.15 {}
T {DC2} -84 55 3 0 0.15 0.15 {}
T {DC3} -64 55 3 0 0.15 0.15 {}
T {DF0} -44 55 3 0 0.15 0.15 {}
T {DF1} -24 55 3 0 0.15 0.15 {}
T {DF2} -4 55 3 0 0.15 0.15 {}
T {DF3} 16 55 3 0 0.15 0.15 {}
T {DF4} 36 55 3 0 0.15 0.15 {}
T {DF5} 56 55 3 0 0.15 0.15 {}
T {DF6} 76 55 3 0 0.15 0.15 {}
T {VSS} 116 55 3 0 0.15 0.15 {}
T {@symname} -140 -95 0 0 0.25 0.25 {}
T {@name} 145 -55 0 0 0.25 0.25 {}
