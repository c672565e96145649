Supply bench: peak current and charge of the switch slices at full code, and one decap device
* The .lib lines are for runs by hand, with a netlist of switch_slice put below the title and the
* kit's .spiceinit beside the deck. signoff drops them and supplies the corner's models,
* temperature, vdd and the cell.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* LO at 2.4 GHz, LO_B 60 degrees behind LO_A. The 80 ps ramps (64 ps 10-90%) are a little
* faster than the tree's leaf at tt and ss_hot, so that the peak is not understated.
.param f0=2.4g
.param period={1/f0}
.param ramp=80p
.param flat={period/2-ramp}

* unit capacitor, with its value from the kit's model card (1.5 fF/um2 and 0.04 fF/um)
.param unit_w=5.35u
.param unit_l=5.35u
.param c_unit={1.5e-3*unit_w*unit_l + 4e-11*2*(unit_w+unit_l)}

* One slice of each half carries the design's resonator scaled from 126 units to 2, which
* puts the full-code series current through both and moves TOP as the whole array does.
.param units=2
.param rl={4*126/units}
.param l_share={1/((2*3.14159265*f0)**2*units*c_unit)}
.param rind={2*3.14159265*f0*l_share/10}

* design counts: coded slices of each half, probes, and the decap of alfscpaprims.design
.param coded=63
.param probes=2
.param decap_w=12u
.param decap_l=1.2u
.param decap_ng=4

* Six cycles settle the resonator (envelope time constant 0.25 ns), two are measured. The edge
* charge is taken within 0.2 period of the OUT edge's 50% crossing, and the peak over both cycles.
* At tt, ten cycles of settling or a 0.5 ps step moved no figure by more than 0.06%.
.param settle=6
.param cycles=2
.param reach={0.2*period}
.param maxstep=1p
.csparam vdd={vdd} period={period} settle={settle} cycles={cycles} reach={reach} maxstep={maxstep}
.csparam coded={coded} probes={probes}

* LO and enable
Ven en 0 {vdd}
Vlo_a lo_a 0 pulse(0 {vdd} 0 {ramp} {ramp} {flat} {period})
Vlo_b lo_b 0 pulse(0 {vdd} {period/6} {ramp} {ramp} {flat} {period})

* a coded slice of each half on its own supplies, both units onto TOP
Vdd_a vdd_a 0 {vdd}
Vss_a vss_a 0 0
Xslice_a lo_a en out_a vdd_a vss_a switch_slice
Xunit_a top out_a cap_cmim w={unit_w} l={unit_l} mm_ok=1
Vdd_b vdd_b 0 {vdd}
Vss_b vss_b 0 0
Xslice_b lo_b en out_b vdd_b vss_b switch_slice
Xunit_b top out_b cap_cmim w={unit_w} l={unit_l} mm_ok=1

* resonator share
Lshare top x {l_share}
Rind x load {rind}
Rload load 0 {rl}

* The probe's unit has its top plate on VSS, so it swings the full supply across its unit on
* every edge. The plate goes to ground and not to vss_p, so that the discharge current is seen
* in the slice's own VSS pin, as it is in the rail.
Vdd_p vdd_p 0 {vdd}
Vss_p vss_p 0 0
Xslice_p lo_a en out_p vdd_p vss_p switch_slice
Xunit_p 0 out_p cap_cmim w={unit_w} l={unit_l} mm_ok=1

* one decap, gate on its own supply with the AC drive, the rest on ground
Vdecap decap_g 0 dc {vdd} ac 1
Xdecap 0 decap_g 0 0 sg13_lv_nmos w={decap_w} l={decap_l} ng={decap_ng}

.control
set num_threads=1
echo "vdd_v = $&vdd"
let tstop = (settle + cycles)*period
tran 0.1p $&tstop 0 $&maxstep

* window of whole cycles, and one OUT edge of each kind in its first cycle
let t1 = settle*period
let half = vdd/2
foreach slice a b p
  meas tran t_rise_$slice when v(out_$slice)=$&half rise=1 td=$&t1
  meas tran t_fall_$slice when v(out_$slice)=$&half fall=1 td=$&t1
  let from_rise = t_rise_$slice - reach
  let to_rise = t_rise_$slice + reach
  let from_fall = t_fall_$slice - reach
  let to_fall = t_fall_$slice + reach
  meas tran vdd_least_$slice min i(vdd_$slice) from=$&t1 to=$&tstop
  meas tran vss_most_$slice max i(vss_$slice) from=$&t1 to=$&tstop
  meas tran vdd_edge_$slice integ i(vdd_$slice) from=$&from_rise to=$&to_rise
  meas tran vss_edge_$slice integ i(vss_$slice) from=$&from_fall to=$&to_fall
  meas tran vdd_cycles_$slice integ i(vdd_$slice) from=$&t1 to=$&tstop
  let peak_vdd = -1e3*vdd_least_$slice
  let peak_vss = 1e3*vss_most_$slice
  let edge_vdd = -1e15*vdd_edge_$slice
  let edge_vss = 1e15*vss_edge_$slice
  let cycle_vdd = -1e15*vdd_cycles_$slice/cycles
  echo "peak_vdd_ma_{$slice} = $&peak_vdd"
  echo "peak_vss_ma_{$slice} = $&peak_vss"
  echo "edge_vdd_fc_{$slice} = $&edge_vdd"
  echo "edge_vss_fc_{$slice} = $&edge_vss"
  echo "cycle_vdd_fc_{$slice} = $&cycle_vdd"
end

* Every slice of the block on one edge: the coded slices at the worse of A and B, and the
* probes. The block as it runs, with both halves' edges where they fall, is printed beside it.
let coded_vdd = vdd_least_a lt vdd_least_b ? vdd_least_a : vdd_least_b
let coded_vss = vss_most_a gt vss_most_b ? vss_most_a : vss_most_b
let coded_edge_vdd = vdd_edge_a lt vdd_edge_b ? vdd_edge_a : vdd_edge_b
let coded_edge_vss = vss_edge_a gt vss_edge_b ? vss_edge_a : vss_edge_b
let peak_vdd = -1e3*(2*coded*coded_vdd + probes*vdd_least_p)
let peak_vss = 1e3*(2*coded*coded_vss + probes*vss_most_p)
let edge_vdd = -1e12*(2*coded*coded_edge_vdd + probes*vdd_edge_p)
let edge_vss = 1e12*(2*coded*coded_edge_vss + probes*vss_edge_p)
echo "peak_vdd_ma = $&peak_vdd"
echo "peak_vss_ma = $&peak_vss"
echo "edge_vdd_pc = $&edge_vdd"
echo "edge_vss_pc = $&edge_vss"

let block_vdd = -(coded*(i(vdd_a) + i(vdd_b)) + probes*i(vdd_p))
let block_vss = coded*(i(vss_a) + i(vss_b)) + probes*i(vss_p)
meas tran block_vdd_most max block_vdd from=$&t1 to=$&tstop
meas tran block_vss_most max block_vss from=$&t1 to=$&tstop
meas tran block_vdd_charge integ block_vdd from=$&t1 to=$&tstop
let block_peak_vdd = 1e3*block_vdd_most
let block_peak_vss = 1e3*block_vss_most
let block_cycle_vdd = 1e12*block_vdd_charge/cycles
echo "block_peak_vdd_ma = $&block_peak_vdd"
echo "block_peak_vss_ma = $&block_peak_vss"
echo "block_cycle_vdd_pc = $&block_cycle_vdd"

* decap: capacitance from the imaginary part of its admittance, and its series resistance
ac lin 1 100meg 100meg
let decap_ff = 1e15*imag(-i(vdecap))/(2*pi*100e6)
echo "decap_ff = $&decap_ff"
ac lin 1 2.4g 2.4g
let admittance = -i(vdecap)
let decap_2g4_ff = 1e15*imag(admittance)/(2*pi*2.4e9)
let decap_esr_ohm = real(1/admittance)
echo "decap_2g4_ff = $&decap_2g4_ff"
echo "decap_esr_ohm = $&decap_esr_ohm"
.endc

.end
