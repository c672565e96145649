One row of SCPA6, 16 extracted switch slices into their share of the resonator
* Run from a folder that holds the kit's .spiceinit and a copy of the extracted
* switch_slice.spice, as ngspice -b -D maxstep=5p row_timestep.sp. Without maxstep the
* step is left to ngspice's own control, up to a fiftieth of the run.
.include switch_slice.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param f0=2.4g period={1/f0} vdd=1.2
.param ramp=100p flat={period/2-ramp}

* unit capacitor from the kit's model card, 1.5 fF/um2 and 0.04 fF/um
.param unit_w=5.35u unit_l=5.35u
.param c_unit={1.5e-3*unit_w*unit_l + 4e-11*2*(unit_w+unit_l)}

* the array's load of 4 Ohm, loaded Q 3 and inductor Q 10, scaled from 126 units to 16
.param units=16
.param rl={4*126/units}
.param l_row={1/((2*3.14159265*f0)**2*units*c_unit)}
.param rind={2*3.14159265*f0*l_row/10}

* supplies and LO, LO_B 60 degrees behind LO_A
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo_a lo_a 0 pulse(0 {vdd} 0 {ramp} {ramp} {flat} {period})
Vlo_b lo_b 0 pulse(0 {vdd} {period/6} {ramp} {ramp} {flat} {period})

* eight slices of half A, eight of half B
Xs0 lo_a en out0 vdd 0 switch_slice
Xs1 lo_a en out1 vdd 0 switch_slice
Xs2 lo_a en out2 vdd 0 switch_slice
Xs3 lo_a en out3 vdd 0 switch_slice
Xs4 lo_a en out4 vdd 0 switch_slice
Xs5 lo_a en out5 vdd 0 switch_slice
Xs6 lo_a en out6 vdd 0 switch_slice
Xs7 lo_a en out7 vdd 0 switch_slice
Xs8 lo_b en out8 vdd 0 switch_slice
Xs9 lo_b en out9 vdd 0 switch_slice
Xs10 lo_b en out10 vdd 0 switch_slice
Xs11 lo_b en out11 vdd 0 switch_slice
Xs12 lo_b en out12 vdd 0 switch_slice
Xs13 lo_b en out13 vdd 0 switch_slice
Xs14 lo_b en out14 vdd 0 switch_slice
Xs15 lo_b en out15 vdd 0 switch_slice

* unit capacitors onto the common top plate
XC0 top out0 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC1 top out1 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC2 top out2 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC3 top out3 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC4 top out4 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC5 top out5 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC6 top out6 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC7 top out7 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC8 top out8 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC9 top out9 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC10 top out10 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC11 top out11 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC12 top out12 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC13 top out13 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC14 top out14 cap_cmim w={unit_w} l={unit_l} mm_ok=1
XC15 top out15 cap_cmim w={unit_w} l={unit_l} mm_ok=1

* series resonator
Lrow top x {l_row}
Rind x load {rind}
Rload load 0 {rl}

* Eight cycles settle the resonator (envelope time constant 0.25 ns), eight more are
* measured, and half a cycle is spare for the last falling edges.
.control
set num_threads=1
let tstop = 16.5/2.4e9
save v(load) v(top) v(out0) v(out8) i(vdd)
if $?maxstep
  tran 1p $&tstop 0 $maxstep
else
  set nostepsizelimit
  tran 1p $&tstop
end
set wr_singlescale
set wr_vecnames
wrdata row.data v(load) v(out0) v(out8) i(vdd)
rusage all
.endc

.end
