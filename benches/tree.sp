LO tree: edges from the tuner's output stage to the leaves, delay to every row and skew between rows
* The .lib lines are for runs by hand, with netlists of duty_tuner_n and lo_tree put below the
* title and the kit's .spiceinit beside the deck. signoff drops them and supplies the corner's
* models, temperature, vdd and the cells.
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* LO from an ideal source with 30 ps ramps; each row port carries its 8 slices' LO input charge
* at tt (LEAF0 is the probe's row)
.param period={1/2.4g}
.param ramp=30p
.param crow={8*17.1f}

* Route from the tuner's OUT to the tree's IN in scpa6, as a pi. The capacitance is that of
* net tuned_a in the klayout-pex netlist of scpa6 (20.3 fF, the larger of the two routes) less
* the tuner's OUT (2.87 fF) and the tree's IN (2.84 fF) in Magic's extractions of those cells on
* their own, which the bench already holds. Both extractions of scpa6 are capacitance only, so
* the resistance is worked out from the drawing: 185 um of Metal4 at 0.4 um (462 squares at
* the kit's worst-case 103 mohm per square, 48 ohm) and one Via2 and one Via3 cut at each end
* (4 x 20 ohm, worst case).
.param croute=14.6f
.param rroute=128

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 pulse(0 {vdd} {period/4} {ramp} {ramp} {period/2-ramp} {period})

* Tuner state 20 (coarse 2, fine 4), the middle of the range, which gives about 50% at the
* probe at tt
Vdc_on dc_on 0 {vdd}
Vdc_off dc_off 0 0
Xtuner lo dc_on dc_on dc_off dc_off dc_on dc_on dc_on dc_on dc_off dc_off dc_off tuned vdd vss duty_tuner_n
Croute_out tuned vss {croute/2}
Rroute tuned in {rroute}
Croute_in in vss {croute/2}

Xtree in leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 vdd vss lo_tree
Cleaf0 leaf0 vss {crow}
Cleaf1 leaf1 vss {crow}
Cleaf2 leaf2 vss {crow}
Cleaf3 leaf3 vss {crow}
Cleaf4 leaf4 vss {crow}
Cleaf5 leaf5 vss {crow}
Cleaf6 leaf6 vss {crow}
Cleaf7 leaf7 vss {crow}

.tran 1p {6*period} 0 2p

* Edges are counted from the start, not sought after a time, because the path from the LO to a
* leaf is longer than a period at ss_hot. Every node starts settled with the LO low and
* toggles once a period, so its fourth rising and fourth falling edges are whole. The tuner
* has four inversions and the tree six, so tuned, in and the leaves rise after the LO rises.
.meas tran d0r trig v(in) val={vdd/2} rise=4 targ v(leaf0) val={vdd/2} rise=4
.meas tran d1r trig v(in) val={vdd/2} rise=4 targ v(leaf1) val={vdd/2} rise=4
.meas tran d2r trig v(in) val={vdd/2} rise=4 targ v(leaf2) val={vdd/2} rise=4
.meas tran d3r trig v(in) val={vdd/2} rise=4 targ v(leaf3) val={vdd/2} rise=4
.meas tran d4r trig v(in) val={vdd/2} rise=4 targ v(leaf4) val={vdd/2} rise=4
.meas tran d5r trig v(in) val={vdd/2} rise=4 targ v(leaf5) val={vdd/2} rise=4
.meas tran d6r trig v(in) val={vdd/2} rise=4 targ v(leaf6) val={vdd/2} rise=4
.meas tran d7r trig v(in) val={vdd/2} rise=4 targ v(leaf7) val={vdd/2} rise=4
.meas tran d0f trig v(in) val={vdd/2} fall=4 targ v(leaf0) val={vdd/2} fall=4
.meas tran d1f trig v(in) val={vdd/2} fall=4 targ v(leaf1) val={vdd/2} fall=4
.meas tran d2f trig v(in) val={vdd/2} fall=4 targ v(leaf2) val={vdd/2} fall=4
.meas tran d3f trig v(in) val={vdd/2} fall=4 targ v(leaf3) val={vdd/2} fall=4
.meas tran d4f trig v(in) val={vdd/2} fall=4 targ v(leaf4) val={vdd/2} fall=4
.meas tran d5f trig v(in) val={vdd/2} fall=4 targ v(leaf5) val={vdd/2} fall=4
.meas tran d6f trig v(in) val={vdd/2} fall=4 targ v(leaf6) val={vdd/2} fall=4
.meas tran d7f trig v(in) val={vdd/2} fall=4 targ v(leaf7) val={vdd/2} fall=4
.meas tran delay_ps param='(d0r+d0f)/2*1e12'
.meas tran skew_rise_ps param='(max(max(max(d0r,d1r),max(d2r,d3r)),max(max(d4r,d5r),max(d6r,d7r)))-min(min(min(d0r,d1r),min(d2r,d3r)),min(min(d4r,d5r),min(d6r,d7r))))*1e12'
.meas tran skew_fall_ps param='(max(max(max(d0f,d1f),max(d2f,d3f)),max(max(d4f,d5f),max(d6f,d7f)))-min(min(min(d0f,d1f),min(d2f,d3f)),min(min(d4f,d5f),min(d6f,d7f))))*1e12'
.meas tran even_odd_ps param='((d0r+d2r+d4r+d6r)-(d1r+d3r+d5r+d7r))/4*1e12'

* LO to the probe's row, tuner included
.meas tran lor trig v(lo) val={vdd/2} rise=4 targ v(leaf0) val={vdd/2} rise=4
.meas tran lof trig v(lo) val={vdd/2} fall=4 targ v(leaf0) val={vdd/2} fall=4
.meas tran latency_ps param='(lor+lof)/2*1e12'

* 10-90% edges at the tuner's OUT, the tree's IN, every stage and the probe's row
.meas tran out_rise trig v(tuned) val={0.1*vdd} rise=4 targ v(tuned) val={0.9*vdd} rise=4
.meas tran out_fall trig v(tuned) val={0.9*vdd} fall=4 targ v(tuned) val={0.1*vdd} fall=4
.meas tran in_rise trig v(in) val={0.1*vdd} rise=4 targ v(in) val={0.9*vdd} rise=4
.meas tran in_fall trig v(in) val={0.9*vdd} fall=4 targ v(in) val={0.1*vdd} fall=4
.meas tran receiver_rise trig v(xtree.receiver) val={0.1*vdd} rise=4 targ v(xtree.receiver) val={0.9*vdd} rise=4
.meas tran receiver_fall trig v(xtree.receiver) val={0.9*vdd} fall=4 targ v(xtree.receiver) val={0.1*vdd} fall=4
.meas tran predriver_rise trig v(xtree.predriver) val={0.1*vdd} rise=4 targ v(xtree.predriver) val={0.9*vdd} rise=4
.meas tran predriver_fall trig v(xtree.predriver) val={0.9*vdd} fall=4 targ v(xtree.predriver) val={0.1*vdd} fall=4
.meas tran input_rise trig v(xtree.input) val={0.1*vdd} rise=4 targ v(xtree.input) val={0.9*vdd} rise=4
.meas tran input_fall trig v(xtree.input) val={0.9*vdd} fall=4 targ v(xtree.input) val={0.1*vdd} fall=4
.meas tran first_rise trig v(xtree.first) val={0.1*vdd} rise=4 targ v(xtree.first) val={0.9*vdd} rise=4
.meas tran first_fall trig v(xtree.first) val={0.9*vdd} fall=4 targ v(xtree.first) val={0.1*vdd} fall=4
.meas tran trunk_rise trig v(xtree.trunk) val={0.1*vdd} rise=4 targ v(xtree.trunk) val={0.9*vdd} rise=4
.meas tran trunk_fall trig v(xtree.trunk) val={0.9*vdd} fall=4 targ v(xtree.trunk) val={0.1*vdd} fall=4
.meas tran t_rise trig v(leaf0) val={0.1*vdd} rise=4 targ v(leaf0) val={0.9*vdd} rise=4
.meas tran t_fall trig v(leaf0) val={0.9*vdd} fall=4 targ v(leaf0) val={0.1*vdd} fall=4
.meas tran leaf_rise_ps param='t_rise*1e12'
.meas tran leaf_fall_ps param='t_fall*1e12'
.meas tran tuner_edge_ps param='max(max(out_rise,out_fall),max(in_rise,in_fall))*1e12'
.meas tran taper_edge_ps param='max(max(receiver_rise,receiver_fall),max(predriver_rise,predriver_fall))*1e12'
.meas tran slowest_edge_ps param='max(max(max(out_rise,out_fall),max(in_rise,in_fall)),max(max(max(receiver_rise,receiver_fall),max(predriver_rise,predriver_fall)),max(max(max(input_fall,input_rise),max(first_rise,first_fall)),max(max(trunk_fall,trunk_rise),max(t_rise,t_fall)))))*1e12'

.end
