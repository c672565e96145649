Duty bench: the matched pair of duty_tuner_n, both LO trees and a probe slice per path
* The .lib lines are for runs by hand, with netlists of duty_tuner_n, lo_tree and switch_slice
* put below the title and the kit's .spiceinit beside the deck. signoff drops them and
* supplies the corner's models, temperature, vdd and the cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* LO at 2.4 GHz with 30 ps ramps, LO_B 60 degrees behind LO_A, both low until tlo
.param period={1/2.4g}
.param ramp=30p
.param tlo=200p

* Tuner states. State k runs from tz + 4 k periods. The bits change three quarters of a period
* after an LO_A rising edge: both paths' tuned edges (made by the rising LO, 60 degrees apart)
* have then left the starved stages, which takes up to 230 ps at ss_hot, and every window of two
* probe periods still fits after the latency and one guard cycle. Bits changing half a period
* after the edge caught B's tuned edge in flight and read the last fine step of each coarse
* group up to 1.9 times too large.
.param hold={4*period}
.param tbit=20p
.param tz={tlo+3*period/4}
.param tend={tz+40*hold+3*period}

* leaf load: the extracted slice's LO input charge at tt, per leaf
.param cleaf=17.1f
.param unit_w=5.35u
.param unit_l=5.35u

* supplies and LO
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo_a lo_a 0 pulse(0 {vdd} {tlo} {ramp} {ramp} {period/2-ramp} {period})
Vlo_b lo_b 0 pulse(0 {vdd} {tlo+period/6} {ramp} {ramp} {period/2-ramp} {period})

* coarse bits: dc<i> is high from state 8(i+1) on
Vdc0 dc0 0 pwl(0 0 {tz+8*hold} 0 {tz+8*hold+tbit} {vdd})
Vdc1 dc1 0 pwl(0 0 {tz+16*hold} 0 {tz+16*hold+tbit} {vdd})
Vdc2 dc2 0 pwl(0 0 {tz+24*hold} 0 {tz+24*hold+tbit} {vdd})
Vdc3 dc3 0 pwl(0 0 {tz+32*hold} 0 {tz+32*hold+tbit} {vdd})

* fine bits: df<j> is high in states 8c + j + 1 to 8c + 7 of every coarse step c, and stays
* high after the last state
.param tg0={tz} tg1={tz+8*hold} tg2={tz+16*hold} tg3={tz+24*hold} tg4={tz+32*hold}
Vdf0 df0 0 pwl(0 0
+ {tg0+1*hold} 0 {tg0+1*hold+tbit} {vdd} {tg1} {vdd} {tg1+tbit} 0
+ {tg1+1*hold} 0 {tg1+1*hold+tbit} {vdd} {tg2} {vdd} {tg2+tbit} 0
+ {tg2+1*hold} 0 {tg2+1*hold+tbit} {vdd} {tg3} {vdd} {tg3+tbit} 0
+ {tg3+1*hold} 0 {tg3+1*hold+tbit} {vdd} {tg4} {vdd} {tg4+tbit} 0
+ {tg4+1*hold} 0 {tg4+1*hold+tbit} {vdd})
Vdf1 df1 0 pwl(0 0
+ {tg0+2*hold} 0 {tg0+2*hold+tbit} {vdd} {tg1} {vdd} {tg1+tbit} 0
+ {tg1+2*hold} 0 {tg1+2*hold+tbit} {vdd} {tg2} {vdd} {tg2+tbit} 0
+ {tg2+2*hold} 0 {tg2+2*hold+tbit} {vdd} {tg3} {vdd} {tg3+tbit} 0
+ {tg3+2*hold} 0 {tg3+2*hold+tbit} {vdd} {tg4} {vdd} {tg4+tbit} 0
+ {tg4+2*hold} 0 {tg4+2*hold+tbit} {vdd})
Vdf2 df2 0 pwl(0 0
+ {tg0+3*hold} 0 {tg0+3*hold+tbit} {vdd} {tg1} {vdd} {tg1+tbit} 0
+ {tg1+3*hold} 0 {tg1+3*hold+tbit} {vdd} {tg2} {vdd} {tg2+tbit} 0
+ {tg2+3*hold} 0 {tg2+3*hold+tbit} {vdd} {tg3} {vdd} {tg3+tbit} 0
+ {tg3+3*hold} 0 {tg3+3*hold+tbit} {vdd} {tg4} {vdd} {tg4+tbit} 0
+ {tg4+3*hold} 0 {tg4+3*hold+tbit} {vdd})
Vdf3 df3 0 pwl(0 0
+ {tg0+4*hold} 0 {tg0+4*hold+tbit} {vdd} {tg1} {vdd} {tg1+tbit} 0
+ {tg1+4*hold} 0 {tg1+4*hold+tbit} {vdd} {tg2} {vdd} {tg2+tbit} 0
+ {tg2+4*hold} 0 {tg2+4*hold+tbit} {vdd} {tg3} {vdd} {tg3+tbit} 0
+ {tg3+4*hold} 0 {tg3+4*hold+tbit} {vdd} {tg4} {vdd} {tg4+tbit} 0
+ {tg4+4*hold} 0 {tg4+4*hold+tbit} {vdd})
Vdf4 df4 0 pwl(0 0
+ {tg0+5*hold} 0 {tg0+5*hold+tbit} {vdd} {tg1} {vdd} {tg1+tbit} 0
+ {tg1+5*hold} 0 {tg1+5*hold+tbit} {vdd} {tg2} {vdd} {tg2+tbit} 0
+ {tg2+5*hold} 0 {tg2+5*hold+tbit} {vdd} {tg3} {vdd} {tg3+tbit} 0
+ {tg3+5*hold} 0 {tg3+5*hold+tbit} {vdd} {tg4} {vdd} {tg4+tbit} 0
+ {tg4+5*hold} 0 {tg4+5*hold+tbit} {vdd})
Vdf5 df5 0 pwl(0 0
+ {tg0+6*hold} 0 {tg0+6*hold+tbit} {vdd} {tg1} {vdd} {tg1+tbit} 0
+ {tg1+6*hold} 0 {tg1+6*hold+tbit} {vdd} {tg2} {vdd} {tg2+tbit} 0
+ {tg2+6*hold} 0 {tg2+6*hold+tbit} {vdd} {tg3} {vdd} {tg3+tbit} 0
+ {tg3+6*hold} 0 {tg3+6*hold+tbit} {vdd} {tg4} {vdd} {tg4+tbit} 0
+ {tg4+6*hold} 0 {tg4+6*hold+tbit} {vdd})
Vdf6 df6 0 pwl(0 0
+ {tg0+7*hold} 0 {tg0+7*hold+tbit} {vdd} {tg1} {vdd} {tg1+tbit} 0
+ {tg1+7*hold} 0 {tg1+7*hold+tbit} {vdd} {tg2} {vdd} {tg2+tbit} 0
+ {tg2+7*hold} 0 {tg2+7*hold+tbit} {vdd} {tg3} {vdd} {tg3+tbit} 0
+ {tg3+7*hold} 0 {tg3+7*hold+tbit} {vdd} {tg4} {vdd} {tg4+tbit} 0
+ {tg4+7*hold} 0 {tg4+7*hold+tbit} {vdd})

* path A: tuner, tree, the probe slice on LEAF0 with its unit capacitor (top plate on VSS, as
* in cap_array), the other 63 leaves as the slices' LO input charge at their row's port
Xtuner_a lo_a dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4 df5 df6 root_a vdd vss duty_tuner_n
Xtree_a root_a leaf_a0 leaf_a1 leaf_a2 leaf_a3 leaf_a4 leaf_a5 leaf_a6 leaf_a7 vdd vss lo_tree
Xprobe_a leaf_a0 vdd probe_a vdd vss switch_slice
Xunit_a vss probe_a cap_cmim w={unit_w} l={unit_l} mm_ok=1
Cleaf_a0 leaf_a0 vss {7*cleaf}
Cleaf_a1 leaf_a1 vss {8*cleaf}
Cleaf_a2 leaf_a2 vss {8*cleaf}
Cleaf_a3 leaf_a3 vss {8*cleaf}
Cleaf_a4 leaf_a4 vss {8*cleaf}
Cleaf_a5 leaf_a5 vss {8*cleaf}
Cleaf_a6 leaf_a6 vss {8*cleaf}
Cleaf_a7 leaf_a7 vss {8*cleaf}

* path B, the same
Xtuner_b lo_b dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4 df5 df6 root_b vdd vss duty_tuner_n
Xtree_b root_b leaf_b0 leaf_b1 leaf_b2 leaf_b3 leaf_b4 leaf_b5 leaf_b6 leaf_b7 vdd vss lo_tree
Xprobe_b leaf_b0 vdd probe_b vdd vss switch_slice
Xunit_b vss probe_b cap_cmim w={unit_w} l={unit_l} mm_ok=1
Cleaf_b0 leaf_b0 vss {7*cleaf}
Cleaf_b1 leaf_b1 vss {8*cleaf}
Cleaf_b2 leaf_b2 vss {8*cleaf}
Cleaf_b3 leaf_b3 vss {8*cleaf}
Cleaf_b4 leaf_b4 vss {8*cleaf}
Cleaf_b5 leaf_b5 vss {8*cleaf}
Cleaf_b6 leaf_b6 vss {8*cleaf}
Cleaf_b7 leaf_b7 vss {8*cleaf}

* Maximum step. Halving it from 10 ps to 5 ps moved no figure at tt by more than a tenth of its
* margin (step ratio by 0.016, error by 0.004 points, phase by 0.12 degrees). At ff_cold, the
* only corner at 1.32 V, a fine step is 0.4 ps and the step ratio read 1.78 at 10 ps, 1.57 at
* 5 ps and 1.49 at 2.5 ps, so that corner runs at 2.5 ps.
.param maxstep={vdd > 1.3 ? 2.5p : 10p}
.tran 1p {tend} 0 {maxstep}

* Run time. Only what wrdata writes is saved, because ngspice otherwise keeps every node of the
* extracted cells (450 MB at ff_cold). A vector added to wrdata must be added here too. KLU
* replaces Sparse 1.3. On the same extracted netlists the two together left every figure
* unchanged to six digits at tt and ff_cold and cut the CPU time of a run by about 30%. With
* KLU, gmin stepping sometimes warns of a singular matrix and then completes.
.save v(lo_a) v(lo_b) v(probe_a) v(probe_b) v(vdd)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(df0) v(df1) v(df2) v(df3) v(df4) v(df5) v(df6)
.options klu

.control
run
set wr_vecnames
set wr_singlescale
wrdata duty.data v(lo_a) v(lo_b) v(probe_a) v(probe_b) v(vdd)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(df0) v(df1) v(df2) v(df3) v(df4) v(df5) v(df6)
.endc

.end
