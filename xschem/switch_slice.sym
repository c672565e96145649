v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 0 80 0 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LO dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {LO} -55 -26 0 0 0.2 0.2 {}
T {EN} -55 14 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VDD} 5 -36 0 0 0.2 0.2 {}
T {VSS} 5 24 0 0 0.2 0.2 {}
T {@symname} -60 -75 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.25 0.25 {}
