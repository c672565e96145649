* duty bench format from ideal pulse sources, for tests/test_measure_duty.py

.param vdd=1.2
.param per={1/2.4e9}
.param quiet=1n
.param startup={quiet + 0.7*per}
.param hold={4*per}
.param tstop={startup + 40*hold + 2*per}

* LO, B 60 degrees behind A
vlo_a lo_a 0 pulse(0 {vdd} {quiet} 10p 10p {per/2 - 10p} {per})
vlo_b lo_b 0 pulse(0 {vdd} {quiet + per/6} 10p 10p {per/2 - 10p} {per})

* probe A high for 15p + 150p + 40p = 205 ps
vprobe_a probe_a 0 pulse(0 {vdd} {quiet + 120p} 30p 80p 150p {per})

* probe B inverts, low for 40p + 100p + 15p = 155 ps, high pulses 65 degrees behind A
vprobe_b probe_b 0 pulse({vdd} 0 {quiet + 120p + per*(65/360 + 1/2)} 80p 30p 100p {per})

vvdd vdd 0 {vdd}

* tuner bits, k = 8c + f, one state every four LO periods
vdc0 dc0 0 pwl(0 0 {startup + 8*hold} 0 {startup + 8*hold + 20p} {vdd})
vdc1 dc1 0 pwl(0 0 {startup + 16*hold} 0 {startup + 16*hold + 20p} {vdd})
vdc2 dc2 0 pwl(0 0 {startup + 24*hold} 0 {startup + 24*hold + 20p} {vdd})
vdc3 dc3 0 pwl(0 0 {startup + 32*hold} 0 {startup + 32*hold + 20p} {vdd})
vfine0 fine0 0 pulse(0 {vdd} {startup + 1*hold} 20p 20p {7*hold - 20p} {8*hold})
vfine1 fine1 0 pulse(0 {vdd} {startup + 2*hold} 20p 20p {6*hold - 20p} {8*hold})
vfine2 fine2 0 pulse(0 {vdd} {startup + 3*hold} 20p 20p {5*hold - 20p} {8*hold})
vfine3 fine3 0 pulse(0 {vdd} {startup + 4*hold} 20p 20p {4*hold - 20p} {8*hold})
vfine4 fine4 0 pulse(0 {vdd} {startup + 5*hold} 20p 20p {3*hold - 20p} {8*hold})
vfine5 fine5 0 pulse(0 {vdd} {startup + 6*hold} 20p 20p {2*hold - 20p} {8*hold})
vfine6 fine6 0 pulse(0 {vdd} {startup + 7*hold} 20p 20p {1*hold - 20p} {8*hold})

* the fine bits stay high after state 39, where the pulses would start the next cycle
vlast last 0 pwl(0 0 {startup + 39.5*hold} 0 {startup + 39.5*hold + 20p} {vdd})
bdf0 df0 0 v = max(v(fine0), v(last))
bdf1 df1 0 v = max(v(fine1), v(last))
bdf2 df2 0 v = max(v(fine2), v(last))
bdf3 df3 0 v = max(v(fine3), v(last))
bdf4 df4 0 v = max(v(fine4), v(last))
bdf5 df5 0 v = max(v(fine5), v(last))
bdf6 df6 0 v = max(v(fine6), v(last))

.tran 10p {tstop}

.control
run
set wr_vecnames
set wr_singlescale
wrdata duty.data v(lo_a) v(lo_b) v(probe_a) v(probe_b) v(vdd) v(dc0) v(dc1) v(dc2) v(dc3) v(df0) v(df1) v(df2) v(df3) v(df4) v(df5) v(df6)
.endc

.end
