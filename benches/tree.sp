LO tree: delay to every row, skew between rows and edge times
* The .lib lines are for runs by hand, with a netlist of lo_tree put below the title and
* the kit's .spiceinit beside the deck. signoff drops them and supplies the corner's models,
* temperature, vdd and the cell.
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* input from an LO source with 30 ps ramps; each row port carries its 8 slices' LO input
* charge at tt (LEAF0 is the probe's row)
.param period={1/2.4g}
.param ramp=30p
.param crow={8*17.1f}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 pulse(0 {vdd} {period/4} {ramp} {ramp} {period/2-ramp} {period})
Xtree in leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 vdd vss lo_tree
Cleaf0 leaf0 vss {crow}
Cleaf1 leaf1 vss {crow}
Cleaf2 leaf2 vss {crow}
Cleaf3 leaf3 vss {crow}
Cleaf4 leaf4 vss {crow}
Cleaf5 leaf5 vss {crow}
Cleaf6 leaf6 vss {crow}
Cleaf7 leaf7 vss {crow}

.tran 1p {5*period} 0 2p

* Edges of the fourth cycle, each sought from the input ramp that causes it. The path from
* IN to a leaf has four inversions, so a leaf rises after IN rises.
.param rise_from={3.25*period}
.param fall_from={3.75*period}
.meas tran d0r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf0) val={vdd/2} rise=1 td={rise_from}
.meas tran d1r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf1) val={vdd/2} rise=1 td={rise_from}
.meas tran d2r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf2) val={vdd/2} rise=1 td={rise_from}
.meas tran d3r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf3) val={vdd/2} rise=1 td={rise_from}
.meas tran d4r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf4) val={vdd/2} rise=1 td={rise_from}
.meas tran d5r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf5) val={vdd/2} rise=1 td={rise_from}
.meas tran d6r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf6) val={vdd/2} rise=1 td={rise_from}
.meas tran d7r trig v(in) val={vdd/2} rise=1 td={rise_from} targ v(leaf7) val={vdd/2} rise=1 td={rise_from}
.meas tran d0f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf0) val={vdd/2} fall=1 td={fall_from}
.meas tran d1f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf1) val={vdd/2} fall=1 td={fall_from}
.meas tran d2f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf2) val={vdd/2} fall=1 td={fall_from}
.meas tran d3f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf3) val={vdd/2} fall=1 td={fall_from}
.meas tran d4f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf4) val={vdd/2} fall=1 td={fall_from}
.meas tran d5f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf5) val={vdd/2} fall=1 td={fall_from}
.meas tran d6f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf6) val={vdd/2} fall=1 td={fall_from}
.meas tran d7f trig v(in) val={vdd/2} fall=1 td={fall_from} targ v(leaf7) val={vdd/2} fall=1 td={fall_from}
.meas tran delay_ps param='(d0r+d0f)/2*1e12'
.meas tran skew_rise_ps param='(max(max(max(d0r,d1r),max(d2r,d3r)),max(max(d4r,d5r),max(d6r,d7r)))-min(min(min(d0r,d1r),min(d2r,d3r)),min(min(d4r,d5r),min(d6r,d7r))))*1e12'
.meas tran skew_fall_ps param='(max(max(max(d0f,d1f),max(d2f,d3f)),max(max(d4f,d5f),max(d6f,d7f)))-min(min(min(d0f,d1f),min(d2f,d3f)),min(min(d4f,d5f),min(d6f,d7f))))*1e12'
.meas tran even_odd_ps param='((d0r+d2r+d4r+d6r)-(d1r+d3r+d5r+d7r))/4*1e12'

* 10-90% edges at every stage, wire included, and at the probe's row
.meas tran input_fall trig v(xtree.input) val={0.9*vdd} fall=1 td={rise_from} targ v(xtree.input) val={0.1*vdd} fall=1 td={rise_from}
.meas tran input_rise trig v(xtree.input) val={0.1*vdd} rise=1 td={fall_from} targ v(xtree.input) val={0.9*vdd} rise=1 td={fall_from}
.meas tran first_rise trig v(xtree.first) val={0.1*vdd} rise=1 td={rise_from} targ v(xtree.first) val={0.9*vdd} rise=1 td={rise_from}
.meas tran first_fall trig v(xtree.first) val={0.9*vdd} fall=1 td={fall_from} targ v(xtree.first) val={0.1*vdd} fall=1 td={fall_from}
.meas tran trunk_fall trig v(xtree.trunk) val={0.9*vdd} fall=1 td={rise_from} targ v(xtree.trunk) val={0.1*vdd} fall=1 td={rise_from}
.meas tran trunk_rise trig v(xtree.trunk) val={0.1*vdd} rise=1 td={fall_from} targ v(xtree.trunk) val={0.9*vdd} rise=1 td={fall_from}
.meas tran t_rise trig v(leaf0) val={0.1*vdd} rise=1 td={rise_from} targ v(leaf0) val={0.9*vdd} rise=1 td={rise_from}
.meas tran t_fall trig v(leaf0) val={0.9*vdd} fall=1 td={fall_from} targ v(leaf0) val={0.1*vdd} fall=1 td={fall_from}
.meas tran leaf_rise_ps param='t_rise*1e12'
.meas tran leaf_fall_ps param='t_fall*1e12'
.meas tran slowest_edge_ps param='max(max(max(input_fall,input_rise),max(first_rise,first_fall)),max(max(trunk_fall,trunk_rise),max(t_rise,t_fall)))*1e12'

.end
