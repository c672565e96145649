HD3 at the load against the A-B phase, ideal 50% drives
* Two ideal square waves drive 63 units each into the shared top plate and the series
* resonator (3 Ohm inductor loss, 2 Ohm of switches, 10 Ohm load). Bench-only study.
* HD3 is the normalized magnitude of harmonic 3 in the Fourier table of v(y).
.param f0=2.4e9 per={1/f0} vdd=1.2 cu=17.575f n=63 rl=10 rind=3 rsw=2
.param lres={1/((2*3.14159265*f0)**2*2*n*cu)}
.param phase=60
VA a 0 pulse(0 {vdd} 0 5p 5p {per/2-5p} {per})
VB b 0 pulse(0 {vdd} {per*phase/360} 5p 5p {per/2-5p} {per})
CA a top {n*cu}
CB b top {n*cu}
L1 top x {lres}
R1 x y {rind+rsw}
RL y 0 {rl}
.options reltol=1e-5 abstol=1e-12
.control
set num_threads=1
foreach ph 60 76 77.3 90
  alterparam phase = $ph
  reset
  tran 0.5p 40n 30n 0.5p
  echo phase $ph deg
  fourier 2.4e9 v(y)
end
.endc
.end
