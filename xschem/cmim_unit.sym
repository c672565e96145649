v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@spiceprefix@name @pinlist cap_cmim w=@w l=@l mm_ok=1"
template="name=C1 w=5.35e-6 l=5.35e-6 spiceprefix=X"
drc="mim_drc @name @symname cap_cmim @w @l"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
L 4 0 5 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=PLUS dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=MINUS dir=inout}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {cap_cmim} 15 -11.25 0 0 0.2 0.2 {}
T {@w / @l} 15 6.25 0 0 0.2 0.2 {layer=13}
T {mm_ok=1} 15 16.25 0 0 0.2 0.2 {layer=13}
T {+} -12.5 -22.5 0 0 0.15 0.15 {layer=7}
