Switch slice: on-resistance, switching charge, edges and delay
* The .lib lines are for runs by hand, with a netlist of switch_slice put below the
* title and the kit's .spiceinit beside the deck. signoff drops them and supplies the
* corner's models, temperature, vdd and the cell.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* LO at 2.4 GHz, 0-100% ramps of 100 ps, 50% duty between its 50% points
.param period={1/2.4g}
.param ramp=100p
.param flat={period/2-ramp}

* unit capacitor, and the gate width that toggles (the three inverters and the NAND's LO inputs), um
.param unit_w=5.35u
.param unit_l=5.35u
.param toggled_w_um=130
.param vforce=50m

* Windows. Edges are taken in the third cycle, each sought from the start of the LO
* ramp that causes it, so that an edge of the cycle before is never caught.
.param rise_from={2.25*period}
.param fall_from={2.75*period}
.param charge_from={2*period}
.param charge_to={4*period}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vlo lo 0 pulse(0 {vdd} {period/4} {ramp} {ramp} {flat} {period})

* device under test, enabled, into its unit capacitor
Xdut lo en out vdd vss switch_slice
Xunit top out cap_cmim w={unit_w} l={unit_l} mm_ok=1
Vtop top 0 {vdd/2}

* disabled slice on the same LO
Xidle lo vss idle vdd vss switch_slice
Xunit_idle top idle cap_cmim w={unit_w} l={unit_l} mm_ok=1

* unloaded slice with its own supply and LO, for the switching charge
Xcharge lo_q en out_q vdd_q vss switch_slice
Vdd_q vdd_q 0 {vdd}
Vlo_q lo_q 0 pulse(0 {vdd} {period/4} {ramp} {ramp} {flat} {period})

* static slices with 50 mV forced across the inverter's on device
Xpull_down vss en out_pd vdd vss switch_slice
Vpd out_pd 0 {vforce}
Xpull_up vdd en out_pu vdd vss switch_slice
Vpu out_pu 0 {vdd-vforce}

* Halving the 2 ps maximum step moves no figure by more than 0.1 ps or 0.5%.
.tran 1p {4*period} 0 2p

* on-resistance
.meas tran ron_n_ohm find par('vforce/abs(i(vpd))') at={period}
.meas tran ron_p_ohm find par('vforce/abs(i(vpu))') at={period}

* switching charge over two whole cycles. The gate charge that the LO source puts in
* while it is high comes back on its falling edge and goes to ground, so its share is
* taken over the high half of each cycle, which is what a driver draws from its supply.
.meas tran q_supply integ i(vdd_q) from={charge_from} to={charge_to}
.meas tran q_lo_first integ i(vlo_q) from={rise_from} to={fall_from}
.meas tran q_lo_second integ i(vlo_q) from={rise_from+period} to={fall_from+period}
.meas tran qin_ff param='-(q_lo_first+q_lo_second)/2/vdd*1e15'
.meas tran qsw_ff_um param='(-q_supply/2/vdd*1e15+qin_ff)/toggled_w_um'

* edges at OUT and at the three inner stages, 10-90%. LO rising makes drive fall, first rise,
* second fall and OUT rise.
.meas tran t_out_rise trig v(out) val={0.1*vdd} rise=1 td={rise_from}
+ targ v(out) val={0.9*vdd} rise=1 td={rise_from}
.meas tran t_out_fall trig v(out) val={0.9*vdd} fall=1 td={fall_from}
+ targ v(out) val={0.1*vdd} fall=1 td={fall_from}
.meas tran t_drive_rise trig v(xdut.drive) val={0.1*vdd} rise=1 td={fall_from}
+ targ v(xdut.drive) val={0.9*vdd} rise=1 td={fall_from}
.meas tran t_drive_fall trig v(xdut.drive) val={0.9*vdd} fall=1 td={rise_from}
+ targ v(xdut.drive) val={0.1*vdd} fall=1 td={rise_from}
.meas tran t_first_rise trig v(xdut.first) val={0.1*vdd} rise=1 td={rise_from}
+ targ v(xdut.first) val={0.9*vdd} rise=1 td={rise_from}
.meas tran t_first_fall trig v(xdut.first) val={0.9*vdd} fall=1 td={fall_from}
+ targ v(xdut.first) val={0.1*vdd} fall=1 td={fall_from}
.meas tran t_second_rise trig v(xdut.second) val={0.1*vdd} rise=1 td={fall_from}
+ targ v(xdut.second) val={0.9*vdd} rise=1 td={fall_from}
.meas tran t_second_fall trig v(xdut.second) val={0.9*vdd} fall=1 td={rise_from}
+ targ v(xdut.second) val={0.1*vdd} fall=1 td={rise_from}
.meas tran rise_ps param='t_out_rise*1e12'
.meas tran fall_ps param='t_out_fall*1e12'
.meas tran drive_rise_ps param='t_drive_rise*1e12'
.meas tran drive_fall_ps param='t_drive_fall*1e12'
.meas tran first_rise_ps param='t_first_rise*1e12'
.meas tran first_fall_ps param='t_first_fall*1e12'
.meas tran second_rise_ps param='t_second_rise*1e12'
.meas tran second_fall_ps param='t_second_fall*1e12'
.meas tran slowest_edge_ps param='max(max(max(rise_ps,fall_ps),max(drive_rise_ps,drive_fall_ps)),
+ max(max(first_rise_ps,first_fall_ps),max(second_rise_ps,second_fall_ps)))'

* delay and duty cycle at OUT
.meas tran t_delay_rise trig v(lo) val={vdd/2} rise=1 td={rise_from}
+ targ v(out) val={vdd/2} rise=1 td={rise_from}
.meas tran t_delay_fall trig v(lo) val={vdd/2} fall=1 td={fall_from}
+ targ v(out) val={vdd/2} fall=1 td={fall_from}
.meas tran delay_ps param='(t_delay_rise+t_delay_fall)/2*1e12'
.meas tran t_out_up when v(out)={vdd/2} rise=1 td={rise_from}
.meas tran t_out_down when v(out)={vdd/2} fall=1 td={fall_from}
.meas tran duty_pct param='(t_out_down-t_out_up)/period*100'

* peak at OUT of the disabled slice
.meas tran idle_high max v(idle)
.meas tran idle_low min v(idle)
.meas tran idle_out_mv param='max(abs(idle_high),abs(idle_low))*1e3'

.end
