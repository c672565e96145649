SCPA6 array with ideal switches into the series resonator, codes 63, 32 and 16
* Bench-only: ideal switches, sources and capacitors, so no kit model is needed.

* design point
.param f0=2.4e9 vdd=1.2 units=63
.param rl=4 ql=3 qind=10
.param ronn=733 ronp=1980 wn=20 wp=48

* run settings, changed by the control script
.param code=63 indloss=1 ronscale=1

* 10 cycles settle the resonator, whose envelope time constant 2L/(R_L + R_ind + R_sw)
* is at most one cycle here, and the next 10 are measured.
* Halving maxstep to 1p moved no printed figure by more than 0.07%.
.param skip=10 cycles=10 maxstep=2p

.param per={1/f0} omega={6.283185307179586*f0}
.param carray={1/(omega*ql*rl)} cu={carray/(2*units)}
.param lres={ql*rl/omega} rind={omega*lres/qind}
.param rn={ronn/wn} rp={ronp/wp} idle={2*units-2*code}
.csparam f0={f0} supply={vdd} rl={rl} rind={rind} per={per} skip={skip} cycles={cycles}
.csparam carray={carray} lres={lres} rn={rn} rp={rp} maxstep={maxstep} indloss={indloss}

* supply and LO
Vdd vdd 0 {vdd}
Vloa loa 0 pulse(0 {vdd} 0 1p 1p {per/2-1p} {per})
Vlob lob 0 pulse(0 {vdd} {per/6} 1p 1p {per/2-1p} {per})

* switches, each group's per-unit resistance over its unit count
.model up sw vt={vdd/2} vh=0 ron={ronscale*rp/code} roff=1e12
.model down sw vt={-vdd/2} vh=0 ron={ronscale*rn/code} roff=1e12
Supa vdd bota loa 0 up
Sdowna bota 0 0 loa down
Supb vdd botb lob 0 up
Sdownb botb 0 0 lob down
Ridle botidle 0 {idle > 0 ? ronscale*rn/idle : 1}

* array: n units on LO_A, n on LO_B and the idle units on VSS
Ca bota top {code*cu}
Cb botb top {code*cu}
Cidle botidle top {idle*cu}

* resonator and load
L1 top x {lres}
Rind x y {indloss > 0 ? rind : 1e-9}
Rload y 0 {rl}

.options reltol=1e-5 abstol=1e-12

.control
set num_threads=1
* runs: lossless inductor and near-zero switches, then the inductor's loss, then the slice's switches
set runs = ( ideal inductor slice )
compose losses values 0 1 1
compose scales values 1e-3 1e-3 1

echo "bench.f0_hz = $&f0"
echo "bench.vdd_v = $&supply"
echo "bench.rl_ohm = $&rl"
echo "bench.c_array_f = $&carray"
echo "bench.l_h = $&lres"
echo "bench.r_ind_ohm = $&rind"
echo "bench.r_n_ohm = $&rn"
echo "bench.r_p_ohm = $&rp"
echo "bench.cycles = $&cycles"

foreach n 63 32 16
  foreach k 0 1 2
    let loss = losses[$k]
    let scale = scales[$k]
    alterparam code = $n
    alterparam indloss = $&loss
    alterparam ronscale = $&scale
    reset
    let tstop = (skip + cycles)*per
    tran 0.1p $&tstop 0 $&maxstep

    * whole cycles after settling
    let t1 = skip*per
    let span = cycles*per
    let vcos = v(y)*cos(2*pi*f0*time)
    let vsin = v(y)*sin(2*pi*f0*time)
    let vsquare = v(y)*v(y)
    meas tran sumcos integ vcos from=$&t1 to=$&tstop
    meas tran sumsin integ vsin from=$&t1 to=$&tstop
    meas tran sumsquare integ vsquare from=$&t1 to=$&tstop
    meas tran charge integ i(vdd) from=$&t1 to=$&tstop

    * fundamental at the load, and the power of each resistor of the series path
    let a1 = 2*sumcos/span
    let b1 = 2*sumsin/span
    let pout = (a1*a1 + b1*b1)/(2*rl)
    let pload = sumsquare/span/rl
    let pind = indloss*pload*rind/rl
    let psupply = -supply*charge/span
    let pswitch = psupply - pload - pind
    let cin = pswitch/(supply*supply*f0)
    let pae = pout/psupply

    let index = $k + 1
    echo "$runs[$&index].{$n}.pout_w = $&pout"
    echo "$runs[$&index].{$n}.load_w = $&pload"
    echo "$runs[$&index].{$n}.inductor_w = $&pind"
    echo "$runs[$&index].{$n}.supply_w = $&psupply"
    echo "$runs[$&index].{$n}.switch_w = $&pswitch"
    echo "$runs[$&index].{$n}.pae = $&pae"

    * the switches' own loss is the C_in loss only while they are near zero
    if $k < 2
      echo "$runs[$&index].{$n}.c_in_f = $&cin"
    end
  end
end
.endc

.end
