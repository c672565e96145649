Bit weights of cap_array, one AC point
* Every bottom plate of one bit of one half is tied to one node held at 0 V, so the
* current in that node's source is j w C(bit, TOP).

* Standalone use only. signoff drops this .lib and supplies the corner's models, vdd and
* the extracted cap_array. By hand, python3 -m alfscpaprims.measure.weights --netlist
* adds a netlist of cap_array below the title.
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* device under test
Xdut top
+ a0
+ a1 a1
+ a2 a2 a2 a2
+ a3 a3 a3 a3 a3 a3 a3 a3
+ a4 a4 a4 a4 a4 a4 a4 a4 a4 a4 a4 a4 a4 a4 a4 a4
+ a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5
+ a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5 a5
+ probe_a
+ b0
+ b1 b1
+ b2 b2 b2 b2
+ b3 b3 b3 b3 b3 b3 b3 b3
+ b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4 b4
+ b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5
+ b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5 b5
+ probe_b
+ vss
+ cap_array

* TOP rests at vdd/2 from the bottom plates, their mean bias in operation
Vtop top 0 dc {vdd/2} ac 1

* bit, probe and VSS nodes
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 0
Va5 a5 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vprobe_a probe_a 0 0
Vprobe_b probe_b 0 0
Vvss vss 0 0

* The kit's cap_cmim has 55 mOhm in series, which is negligible at 100 MHz.
.ac lin 1 100meg 100meg

.control
set wr_vecnames
set wr_singlescale
run
wrdata weights.data
+ i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vtop)
.endc

.end
