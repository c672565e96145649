Block bench: the extracted scpa6 at one code into the series resonator
* The .lib lines are for runs by hand, with a netlist of scpa6 put below the title and the
* kit's .spiceinit beside the deck. signoff drops them and supplies the corner's models,
* temperature, vdd and the cell.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* LO at 2.4 GHz with 30 ps ramps, LO_B 60 degrees behind LO_A, both low until tlo
.param period={1/2.4g}
.param ramp=30p
.param tlo=200p

* The LO path takes up to 1.4 periods (ss_hot) and the resonator's envelope time constant is
* about 0.6 periods. measure.block waits 6 periods after the first probe edge and then takes
* 8, so the run ends 17 periods after tlo.
.param tend={tlo+17*period}

* amplitude code and tuner states k = 8c + f
.param code=63
.param state_a=15
.param state_b=16

* Resonator of the design point in alfscpaprims.sizing (R_L 4 Ohm, loaded Q 3, inductor Q 10),
* computed as the module does. python -m alfscpaprims.sizing prints L 0.796 nH and R_ind 1.200 Ohm.
.param rl=4
.param ql=3
.param qind=10
.param omega={2*3.141592653589793*2.4g}
.param lres={ql*rl/omega}
.param rind={omega*lres/qind}
.csparam rl={rl}

* supplies and LO
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo_a lo_a 0 pulse(0 {vdd} {tlo} {ramp} {ramp} {period/2-ramp} {period})
Vlo_b lo_b 0 pulse(0 {vdd} {tlo+period/6} {ramp} {ramp} {period/2-ramp} {period})

* code bits, B[k] high when bit k of code is set. The nodes are code0 to code5, because
* xdut.b0 is the bottom plate of half B's LSB unit.
Vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0 0 {vdd*(code-2*floor(code/2))}

* Tuner bits in the NMOS column of Table 8.1 (alfscpaprims.encoder.nmos_code): DC<i> is high
* for c > i and DF<j> for f > j. State 15 turns on DC0 and DF0 to DF6, state 16 DC0 and DC1.
.param coarse_a={floor(state_a/8)} fine_a={state_a-8*floor(state_a/8)}
.param coarse_b={floor(state_b/8)} fine_b={state_b-8*floor(state_b/8)}
Vdca0 dca0 0 {coarse_a > 0 ? vdd : 0}
Vdca1 dca1 0 {coarse_a > 1 ? vdd : 0}
Vdca2 dca2 0 {coarse_a > 2 ? vdd : 0}
Vdca3 dca3 0 {coarse_a > 3 ? vdd : 0}
Vdfa0 dfa0 0 {fine_a > 0 ? vdd : 0}
Vdfa1 dfa1 0 {fine_a > 1 ? vdd : 0}
Vdfa2 dfa2 0 {fine_a > 2 ? vdd : 0}
Vdfa3 dfa3 0 {fine_a > 3 ? vdd : 0}
Vdfa4 dfa4 0 {fine_a > 4 ? vdd : 0}
Vdfa5 dfa5 0 {fine_a > 5 ? vdd : 0}
Vdfa6 dfa6 0 {fine_a > 6 ? vdd : 0}
Vdcb0 dcb0 0 {coarse_b > 0 ? vdd : 0}
Vdcb1 dcb1 0 {coarse_b > 1 ? vdd : 0}
Vdcb2 dcb2 0 {coarse_b > 2 ? vdd : 0}
Vdcb3 dcb3 0 {coarse_b > 3 ? vdd : 0}
Vdfb0 dfb0 0 {fine_b > 0 ? vdd : 0}
Vdfb1 dfb1 0 {fine_b > 1 ? vdd : 0}
Vdfb2 dfb2 0 {fine_b > 2 ? vdd : 0}
Vdfb3 dfb3 0 {fine_b > 3 ? vdd : 0}
Vdfb4 dfb4 0 {fine_b > 4 ? vdd : 0}
Vdfb5 dfb5 0 {fine_b > 5 ? vdd : 0}
Vdfb6 dfb6 0 {fine_b > 6 ? vdd : 0}

* device under test
Xdut lo_a lo_b code5 code4 code3 code2 code1 code0 dca3 dca2 dca1 dca0 dfa6 dfa5 dfa4 dfa3 dfa2 dfa1 dfa0
+ dcb3 dcb2 dcb1 dcb0 dfb6 dfb5 dfb4 dfb3 dfb2 dfb1 dfb0 top probe_a probe_b vdd vss scpa6

* series resonator, bench only
Lres top ind {lres}
Rind ind load {rind}
Rload load vss {rl}

.param maxstep=10p
.tran 1p {tend} 0 {maxstep}

* KLU left every printed figure unchanged to six digits on the extracted block and took
* about a fifth off the transient (doc/extraction.rst).
.options klu

* Only the written vectors are kept. Saving every node of the rc extraction would cost
* hundreds of MB. xdut.a0 and xdut.b0 are the bottom plates of the two LSB units, which
* carry their share of the series current, unlike the probes. xdut.a5[0] and xdut.b5[1] are
* the point-symmetric MSB pair next to the array's centre column, for codes with the LSBs off.
* Their names need quotes, because v() reads the brackets as an index.
.control
save v(lo_a) v(lo_b) v(probe_a) v(probe_b) v(xdut.a0) v(xdut.b0) v(load) v(vdd) i(vdd) i(vlo_a) i(vlo_b)
+ "xdut.a5[0]" "xdut.b5[1]"
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(dca0) v(dca1) v(dca2) v(dca3) v(dfa0) v(dfa1) v(dfa2) v(dfa3) v(dfa4) v(dfa5) v(dfa6)
+ v(dcb0) v(dcb1) v(dcb2) v(dcb3) v(dfb0) v(dfb1) v(dfb2) v(dfb3) v(dfb4) v(dfb5) v(dfb6)
run
let msb_a = "xdut.a5[0]"
let msb_b = "xdut.b5[1]"
set wr_vecnames
set wr_singlescale
wrdata block.data v(lo_a) v(lo_b) v(probe_a) v(probe_b) v(xdut.a0) v(xdut.b0) v(load) v(vdd)
+ i(vdd) i(vlo_a) i(vlo_b) msb_a msb_b

* static pins and the load, once each
echo "rl = $&rl" > block.setup
print v(code5)[0] v(code4)[0] v(code3)[0] v(code2)[0] v(code1)[0] v(code0)[0] >> block.setup
print v(dca0)[0] v(dca1)[0] v(dca2)[0] v(dca3)[0] v(dfa0)[0] v(dfa1)[0] v(dfa2)[0] v(dfa3)[0]
+ v(dfa4)[0] v(dfa5)[0] v(dfa6)[0] >> block.setup
print v(dcb0)[0] v(dcb1)[0] v(dcb2)[0] v(dcb3)[0] v(dfb0)[0] v(dfb1)[0] v(dfb2)[0] v(dfb3)[0]
+ v(dfb4)[0] v(dfb5)[0] v(dfb6)[0] >> block.setup
rusage all > block.rusage
.endc

.end
