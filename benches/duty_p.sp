Duty bench of the PMOS-based tuner: duty_tuner_p into the input stage of an LO tree, two paths
* The .lib lines are for runs by hand, with a netlist of duty_tuner_p
* put below the title and the kit's .spiceinit beside the deck. signoff drops them and
* supplies the corner's models, temperature, vdd and the cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* LO at 2.4 GHz with 30 ps ramps, LO_B 60 degrees behind LO_A, both low until tlo
.param period={1/2.4g}
.param ramp=30p
.param tlo=200p

* Tuner states. State k runs from tz + 4 k periods. The PMOS-based tuner moves the edge made
* by the falling LO, and its starved pull-ups take longer than the NMOS tuner's pull-downs, so
* the bits change at the LO_A falling edge; 0.3 periods after the rising edge caught B's tuned
* edge in flight (the last fine step of each group read 1.8 fine steps at tt).
.param hold={4*period}
.param tbit=20p
.param tz={tlo+period/2}
.param tend={tz+40*hold+3*period}

* the tree's input inverter, and the wire from the tuner to the tree
.param load_n_w=6u
.param load_p_w=14u
.param cwire=15f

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

* The PMOS-based tuner turns a device on with a low bit (the PMOS column of Table 8.1), so
* its gates see the bits above inverted; measure.duty reads the bits as they are.
Edcn0 dcn0 vss vdd dc0 1
Edcn1 dcn1 vss vdd dc1 1
Edcn2 dcn2 vss vdd dc2 1
Edcn3 dcn3 vss vdd dc3 1
Edfn0 dfn0 vss vdd df0 1
Edfn1 dfn1 vss vdd df1 1
Edfn2 dfn2 vss vdd df2 1
Edfn3 dfn3 vss vdd df3 1
Edfn4 dfn4 vss vdd df4 1
Edfn5 dfn5 vss vdd df5 1
Edfn6 dfn6 vss vdd df6 1

* each path: the tuner, its wire and the tree's input inverter; the tuner's output is the probe
Xtuner_a lo_a dcn0 dcn1 dcn2 dcn3 dfn0 dfn1 dfn2 dfn3 dfn4 dfn5 dfn6 probe_a vdd vss duty_tuner_p
Cwire_a probe_a vss {cwire}
Xload_an load_a probe_a vss vss sg13_lv_nmos w={load_n_w} l=0.13u ng=2
Xload_ap load_a probe_a vdd vdd sg13_lv_pmos w={load_p_w} l=0.13u ng=4
Xtuner_b lo_b dcn0 dcn1 dcn2 dcn3 dfn0 dfn1 dfn2 dfn3 dfn4 dfn5 dfn6 probe_b vdd vss duty_tuner_p
Cwire_b probe_b vss {cwire}
Xload_bn load_b probe_b vss vss sg13_lv_nmos w={load_n_w} l=0.13u ng=2
Xload_bp load_b probe_b vdd vdd sg13_lv_pmos w={load_p_w} l=0.13u ng=4

.tran 1p {tend} 0 5p

* Only what wrdata writes is saved, as in the duty bench. This bench stays on Sparse 1.3,
* because with KLU the operating point did not converge (gmin and source stepping failed).
.save v(lo_a) v(lo_b) v(probe_a) v(probe_b) v(vdd)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(df0) v(df1) v(df2) v(df3) v(df4) v(df5) v(df6)

.control
run
set wr_vecnames
set wr_singlescale
wrdata duty.data v(lo_a) v(lo_b) v(probe_a) v(probe_b) v(vdd)
+ v(dc0) v(dc1) v(dc2) v(dc3) v(df0) v(df1) v(df2) v(df3) v(df4) v(df5) v(df6)
.endc

.end
