Run times
=========

CI must finish within 60 minutes on the build machine (8 cores) and within 110 minutes on two
of its cores (``taskset -c 0,1``). The times below were measured from a fresh clone with an
empty HOME, so that the venvs are created from scratch. signoff runs its checks side by side,
so the per-check times overlap and do not add up to the whole run.

Capacitor array, switch slice and device sampler
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - 8 cores, s
     - 2 cores, s
   * - ``make layout`` (three GDS, two xschem netlists, one LEF)
     - 8.0
     - 7.5
   * - pytest, 586 tests and one listed miss
     - 19.6
     - 18.3
   * - drc (kit's KLayout deck, three cells)
     - 12
     - 22
   * - lvs (Magic and netgen)
     - 2
     - 4
   * - pex (Magic, the slice with wire resistance)
     - 2
     - 4
   * - spec, the weights bench at five corners
     - 3
     - 14
   * - faults, four planted faults
     - 6
     - 13
   * - whole ``.ci/run``, venv included
     - 57
     - 79

The pytest run includes the slice bench at tt on the schematic and the ideal-switch bench
(nine short transients), about 5 s together. One run of the weights bench (one AC point on
the extracted array) takes 0.03 s in ngspice. ``make characterize`` runs the slice bench on
the extracted slice at the five corners in 32 s on 8 cores. The transient benches of the later
parts will dominate the budget, see the projection below.

Simulation step
---------------

The maximum time step of the transient benches was chosen on one row of the array,
``benches/studies/row_timestep.sp``. It holds 16 switch slices as Magic extracts them with
wire resistance and capacitance, eight on LO_A and eight on LO_B, each driving its own
cap_cmim unit onto TOP. The load is the design point's resonator scaled from 126 units to 16
(R_L 31.5 Ohm, L 6.28 nH, R_ind 9.46 Ohm). The LO sources are ideal 2.4 GHz pulses with
100 ps ramps, LO_B 60 degrees behind LO_A, and every slice is enabled. Eight cycles let the
resonator settle and the next eight are measured. The fundamental and HD3 are taken at R_L
by an exact Fourier integral over the eight cycles. Duty cycle and the A-B phase (pulse
centres, less 60 degrees) are taken at the OUT of one slice of each half, and the 10-90%
edges of one OUT between its own levels a sixth of a period before and after the edge.

``python benches/studies/row_timestep.py FOLDER`` ran the deck at tt at each step with one
thread, every step twice, and kept the lower CPU time of the transient. "None" leaves the step
to ngspice's own control (the deck then sets ``nostepsizelimit``).

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Fundamental, mV
     - HD3, dBc
     - Duty A, %
     - Duty B, %
     - Phase, deg
     - Rise, ps
     - Fall, ps
     - CPU, s per ns
   * - 20 ps
     - 368.59
     - -34.11
     - 51.106
     - 52.096
     - 14.50
     - 36.5
     - 35.9
     - 1.35
   * - 10 ps
     - 370.40
     - -33.90
     - 51.035
     - 52.060
     - 14.04
     - 33.8
     - 32.3
     - 1.56
   * - 5 ps
     - 371.02
     - -33.81
     - 51.051
     - 52.065
     - 13.65
     - 32.6
     - 30.6
     - 2.60
   * - 2.5 ps
     - 371.22
     - -33.78
     - 51.043
     - 52.058
     - 13.60
     - 32.2
     - 30.1
     - 4.55
   * - 1.25 ps
     - 371.28
     - -33.77
     - 51.044
     - 52.061
     - 13.57
     - 32.0
     - 30.0
     - 8.34
   * - 0.625 ps
     - 371.29
     - -33.77
     - 51.044
     - 52.061
     - 13.57
     - 32.0
     - 30.0
     - 14.5
   * - none
     - 367.27
     - -33.61
     - 51.045
     - 52.231
     - 15.05
     - 35.0
     - 36.3
     - 1.33

A step passes when halving it moves no figure by more than a tenth of its margin to the limit
that it feeds: 0.29 mV of fundamental (a tenth of 0.5 LSB), 0.38 dB of HD3, 0.05 points of
duty, 0.1 degree of phase, and a tenth of the margin to 100 ps for the edges. The table gives
each move as a fraction of its allowed move. The row "none" is compared with the 0.625 ps run.

.. list-table::
   :header-rows: 1

   * - Step
     - Fundamental
     - HD3
     - Duty A
     - Duty B
     - Phase
     - Rise
     - Fall
     - Result
   * - 20 ps
     - 6.13
     - 0.54
     - 1.44
     - 0.72
     - 4.62
     - 0.40
     - 0.52
     - fails
   * - 10 ps
     - 2.11
     - 0.24
     - 0.33
     - 0.08
     - 3.84
     - 0.17
     - 0.24
     - fails
   * - 5 ps
     - 0.67
     - 0.08
     - 0.16
     - 0.12
     - 0.57
     - 0.06
     - 0.07
     - passes
   * - 2.5 ps
     - 0.20
     - 0.02
     - 0.01
     - 0.06
     - 0.27
     - 0.02
     - 0.02
     - passes
   * - 1.25 ps
     - 0.05
     - 0.01
     - 0.00
     - 0.00
     - 0.04
     - 0.00
     - 0.00
     - passes
   * - none
     - 13.6
     - 0.41
     - 0.02
     - 3.40
     - 14.9
     - 0.43
     - 0.90
     - fails

The benches use a maximum step of 5 ps, the largest that passes. ngspice's own control does
not pass, because its steps reach 28 ps between the source corners.

A 10-90% fall taken between the rails reads about 100 ps at every step. The unit's share of
the series current flows through its switch, so the high level of a loaded OUT droops to
about 1.07 V, just under the 90% level of 1.08 V, and that figure times the droop and not the
edge. The script still prints it (fall_rails_ps), but the check uses the edges between the
waveform's own levels.

At 5 ps the row takes 2.6 s of CPU per ns. The row holds 224 extracted MOS instances (14 per
slice, one per finger) and the 128 slices of the block hold 1792. Counting the LO trees and
tuners, which are not drawn yet, as half as many again makes the block about 12 times the
row, so about 31 s per ns at 5 ps if the cost stays linear in the device count (loading the
devices took 79% of the transient time). This is a projection, not a run. A 25 ns AM-AM
transient would take about 13 minutes of CPU, several times the 2.1 s per ns that the first
budget assumed for 768 transistors with no wiring.

The same deck at every corner (``row_timestep.py FOLDER --corner CORNER``, 5 ps) shows that the
load current moves the edges of the two halves apart. With ideal LO sources and identical
slices the OUTs of half A and half B read:

.. list-table::
   :header-rows: 1

   * - Corner
     - A-B phase error, deg
     - Duty A, %
     - Duty B, %
     - HD3 at R_L, dBc
   * - tt
     - 13.65
     - 51.05
     - 52.06
     - -33.81
   * - ss_hot
     - 24.12
     - 51.01
     - 53.26
     - -31.18
   * - ff_cold
     - 7.21
     - 50.68
     - 51.06
     - -38.72
   * - sf
     - 13.69
     - 50.03
     - 51.51
     - -33.72
   * - fs
     - 13.84
     - 52.00
     - 52.54
     - -33.83

With the resonator replaced by a 0.6 V source on TOP (a one-off edit of the deck at tt and
2.5 ps, not kept), both halves read 51.70% and the phase error is zero, so the skew comes from the series current, which has opposite signs at the
edges of the two halves. doc/design_review.rst (case 3.1) takes it up.

Duty bench
----------

The duty bench simulates two extracted duty_tuner_n (29 transistors each, wire R and C), two
extracted lo_tree (109 transistors each, wire R and C) and two extracted switch_slice (14
each): 304 transistors, one per finger, over a 68.4 ns transient (40 states of 4 LO periods).
Its run time set three choices.

*Fingers.* The first lo_tree had 244 transistors (fingers of 1.25 to 3 um), and a short run
of the pair read 7.5 s per ns with the tree's capacitance only. Redrawn with fingers of 5.75 to
10.5 um it had 69, and 109 after it was upsized for edge time.

*Maximum step.* The convergence rule of the row study (halving the step moves no figure by more
than a tenth of its margin) was applied to one mismatch sample at tt and to ff_cold, on a
machine running other simulations at the same time:

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - error_pct
     - step_ratio
     - phase_error_deg
     - duty at state 20, %
     - wall time, s
   * - tt, sample 1
     - 10 ps
     - 0.0681
     - 1.431
     - 1.646
     - 50.25
     - 236
   * - tt, sample 1
     - 5 ps
     - 0.0636
     - 1.447
     - 1.530
     - 50.34
     - 363
   * - ff_cold
     - 10 ps
     - 0.0247
     - 1.775
     - -0.149
     - 50.21
     - not timed
   * - ff_cold
     - 5 ps
     - 0.0247
     - 1.566
     - -0.063
     - 50.22
     - 370
   * - ff_cold
     - 2.5 ps
     - 0.0281
     - 1.490
     - -0.009
     - 50.23
     - 572

At tt every figure moved by less than a tenth of its margin between 10 and 5 ps (the step
ratio by 0.016 of 0.55). At ff_cold, where a fine step is 0.4 ps, the step ratio moved by 0.21
between 10 and 5 ps and by 0.08 between 5 and 2.5 ps, so the deck takes 10 ps and, at the only
corner with a 1.32 V supply, 2.5 ps. CI runs the duty rows at tt only, where the samples are
taken.

*Wire resistance.* With lo_tree extracted without resistance the same tt sample ran in 247 s
instead of 350 s, but its duty at state 20 moved by 0.3 points, and the tree bench needs the
wire resistance for its edges, so the tree keeps ``parasitics = "rc"``.

On two cores in CI, the bench takes about 205 s per run with two runs side by side: the 10
samples of the spec check took 1134 s, and the fault tuner_step_missized runs them again. With
a 5 ps step a run took about 6 minutes there, which would have put CI over an hour.

*Saved vectors and KLU.* ngspice keeps every node of the extracted cells unless told otherwise
(186 MB at tt, 450 MB at ff_cold). The deck now saves only the vectors that wrdata writes and
solves with KLU instead of Sparse 1.3. On one saved deck and netlist, run one after the other on
one core with one thread, both changes together left every printed figure unchanged to all six
digits, at tt (sample 1) and at ff_cold, and cut the CPU time of a run from 236 s to 137 to 148 s
at tt and from 545 s to 378 s at ff_cold. KLU alone took the matrix factoring from about 55 s to
19 s, and the save alone took 31 s off at tt. The device evaluation of the 304 PSP transistors,
about 110 to 130 s, is what remains. With KLU the operating point now and then warns of a singular
matrix during gmin stepping and then completes. duty_p keeps Sparse 1.3, because its operating
point did not converge with KLU, and takes only the save. In CI on two cores the gain was smaller
than on one idle core: the duty rows' spec stage took 1024 s (1134 to 1200 s before) and the
fault tuner_step_missized 1916 s with the four quick faults (2240 to 2311 s before).

Note that each signoff call extracts lo_tree afresh, and which piece of a leaf net a transistor
lands on can differ between two extractions. On the same deck that moved error_pct by up to
0.0024 and the duty at state 20 by 0.002 points, so comparisons of decks must share one
extraction, as the runs above did.

The whole block
---------------

*Checks.* With scpa6 in the library, ``signoff run signoff/scpa6.toml --only
lock,drc,lvs,pex,lef,rebuilt`` took 88 s on two cores (``taskset -c 0,1``): drc 53 s, lvs 37 s
and pex 86 s side by side, with scpa6 still extracted with wire resistance at that time. Magic
extracts scpa6 in 17 s with capacitance only and in 56 s with wire resistance, which gives
2392 devices, about 5000 capacitors and, with resistance, about 19600 resistors. ``make
check-layout`` on cap_array and scpa6 takes 4 s.

*Simulation.* The block bench (``benches/block.sp``, 7.28 ns, full code) on the extracted scpa6,
one ngspice thread per run, each run pinned to its own core:

.. list-table::
   :header-rows: 1

   * - Extraction, corner, maximum step
     - Time points
     - Transient, s
     - s per ns
     - Memory, MB
   * - capacitance only, tt, 10 ps (signoff sim)
     - 1158
     - 181.5
     - 24.9
     - 203
   * - capacitance only, ss_hot, 10 ps (signoff sim)
     - 1154
     - 175.5
     - 24.1
     - 203
   * - capacitance only, tt, 10 ps (by hand)
     - 1156
     - 131 CPU
     - 18.0
     - 189
   * - capacitance only, tt, 5 ps (by hand)
     - 1886
     - 179 CPU
     - 24.6
     - 189
   * - capacitance only, tt, 2.5 ps (by hand)
     - 3353
     - 274 CPU
     - 37.6
     - 190
   * - capacitance only, tt, 1.25 ps (by hand)
     - 6254
     - 577 CPU
     - 79
     - 191
   * - wire resistance too, tt, 10 ps (signoff sim, and by hand)
     - not finished
     - over 1800, and over 2880 CPU by hand
     - over 390
     - 266

The signoff runs are of the block as committed (``signoff sim signoff/scpa6.toml block --corner
CORNER --samples 0``) and their times are ngspice's transient times, which are wall times, on a
machine running other simulations. The runs by hand took one earlier extraction without the
decap fields, one after another, and their times are CPU times. The run with wire resistance
stopped at signoff's 30 minutes, and a run of the same netlist by hand had used more than 48
minutes of CPU without finishing, so the block is signed off with capacitance only and the wire
resistance of the supply grid is taken up by ``alfscpaprims.supply`` (doc/scpa6.rst). Loading the
devices takes 79% of the transient and factoring the matrix 12%.

The fundamental moved from 371.6 mV at 10 ps to 373.2, 373.5 and 373.6 mV at 5, 2.5 and 1.25 ps.
A tenth of 0.5 LSB of the full-code amplitude is 0.29 mV, so 2.5 ps is the largest step that
passes the convergence rule for the absolute fundamental. DNL and INL are differences between
codes of one transient, so the amam bench must run the rule on them rather than on the
fundamental before it takes a step.

*Projection for CI.* The CI run of this issue (``.ci/run`` on a fresh clone with an empty HOME,
``taskset -c 0,1``) took 50 min 0 s: the build and tests about 4 minutes, drc, lvs and pex 54, 42
and 45 s side by side, the spec stage 1024 s (the weights bench and the duty rows' ten samples at
tt two at a time, with the saved vectors and KLU) and the faults 1916 s (tuner_step_missized runs
the same ten samples one at a time, and the four others take about a minute). signoff takes a
row's mismatch samples at the typical corner, so dnl and inl run their 5 samples and hd3 its 3,
and a fault re-runs its row's samples one at a time. At 24.9 s per ns:

.. list-table::
   :header-rows: 1

   * - Item
     - Transient per run
     - Runs
     - Minutes on two cores
   * - amam, codes 0, 31, 32, 63 in three sweeps, 5 cycles after a step of 31 LSB, 3 after one of
       1 LSB, 2 cycles measured, the first code started at its steady state
     - 30 ns (747 s)
     - 5, two at a time
     - 37
   * - fault msb_unit_dropped, re-running dnl
     - 30 ns
     - 5, one at a time
     - 62
   * - hd3, four tuner states per path, full code and code 32 with 5 cycles of settling and 8 of FFT
     - 17 ns (423 s)
     - 3, two at a time
     - 14
   * - fault tuner_missized, re-running hd3
     - 17 ns
     - 3, one at a time
     - 21
   * - total of the new benches
     -
     -
     - 134

That is more than twice the hour on top of the present 50 minutes, so no short form of the
benches alone brings CI under 45 minutes. Each lever below was measured or can be counted, and
each keeps every listed fault in reach, because it keeps the codes 31 and 32 of the half-A sweep
(msb_unit_dropped reads -1.0 LSB there) and the full-code FFT after retuning (tuner_missized):

- one measured cycle per code instead of two: 20% off the amam runs, with the settling of finding
  5 kept;
- KLU in the block bench: factoring is 12% of the transient, so about 8% off;
- the slice drawn with 7 transistors instead of 14 (one finger for the inverter NMOS, two for its
  PMOS and one per NAND device): the slices hold 1792 of the block's devices and loading the
  devices takes 79% of the time, so about 35% off every block run.

Together these leave about 0.48 of the table, 65 minutes for the new benches, still over. The
remaining budget has to come from the runs themselves, for example an amam bench whose three
sweeps run as three ngspice processes side by side in a command bench, which halves the faults'
one-at-a-time re-runs on two cores, or a cheaper duty fault. The amam issue must choose among
these before it adds a bench to CI.


The klayout-pex netlist of the block
------------------------------------

From this change on, signoff simulates scpa6 on its klayout-pex netlist, with each device's
fingers merged into one instance with m (doc/extraction.rst): 855 transistor instances where
Magic's netlist has 2384.

*Extraction.* ``make kpex`` extracts the seven signed-off cells. klayout-pex runs on one core,
and on scpa6 with a 2 um halo it took 912 s on the flat layout, several extractions at a time on
the 8-core machine. The other six cells take 20 to 40 s each. In the CI run below the extraction
of scpa6 ended 17 minutes after the build started it, beside pytest and the other extractions,
and that is the longest single step before signoff starts. The kit's halo of 8 um would take
46 minutes (doc/extraction.rst, The halo).

*Simulation.* The block bench on both netlists at tt, one ngspice thread each, four runs at a
time on cores 4 to 7 while CI ran on cores 0 and 1 (``benches/studies/block_netlists.py``, with
``--klu off`` and ``--klu on``, 7.28 ns of transient):

.. list-table::
   :header-rows: 1

   * - Netlist of scpa6
     - Instances
     - Solver
     - Transient, s
     - s per ns
     - Device evaluation, s
     - Factoring, s
   * - Magic, one per finger
     - 2384
     - Sparse 1.3
     - 124.3
     - 17.1
     - 100.3
     - 14.9
   * - Magic, one per finger
     - 2384
     - KLU
     - 101.1
     - 13.9
     - 90.6
     - 4.3
   * - klayout-pex, fingers merged with m
     - 855
     - Sparse 1.3
     - 43.0
     - 5.9
     - 31.8
     - 7.6
   * - klayout-pex, fingers merged with m
     - 855
     - KLU
     - 35.1
     - 4.8
     - 30.7
     - 1.9

With and without KLU every printed figure was the same to all its digits, on both netlists, so
benches/block.sp now sets ``.options klu``. An earlier batch of the same four runs, on a machine
that was also running klayout-pex, read 21.9, 19.0, 8.3 and 6.7 s per ns, so the times move by
about a quarter with the load on the machine, but the klayout-pex netlist with KLU is about three
times as fast as Magic's in both. Through signoff, seven block runs at a time on the 8-core
machine (``signoff sim signoff/scpa6.toml block --corner CORNER --samples 0``, KLU from the deck)
took 50.4 s of transient at tt, 41.6 at ss_hot, 52.5 at ff_cold, 47.9 at sf and 40.8 at fs, 5.6 to
7.2 s per ns, with about 6 s more to read the netlist.

*Runs in one CI.* "SCPA6 and its layout primitives" (Build and CI) counts each row with samples
at the five corners and its samples. In the CI run below signoff ran such a row on its samples at
tt only (the duty rows' ten, and no corner), and the weights row, which has no samples, at the
five corners. A fault on a row with samples re-runs those samples at tt, two at a time. The duty
runs of that CI run took 134 to 165 s each from deck to log, up to eight at a time on 8 cores.
The amam and hd3 benches are not written yet, and their times are projected from the block bench on the klayout-pex netlist at 5.6 to
7.2 s per ns, for the lengths that "SCPA6 and its layout primitives" (Build and CI) gives them
(23 ns and 21 ns), plus the time to read the netlist:

.. list-table::
   :header-rows: 1

   * - Bench
     - Spec stage runs
     - Fault runs
     - Per run
   * - duty
     - 10 (samples at tt)
     - 10 (tuner_step_missized)
     - 134 to 165 s (measured)
   * - amam
     - 5 (samples at tt)
     - 5 (msb_unit_dropped)
     - 135 to 170 s (projected; at most 250 s allowed)
   * - hd3
     - 3 (samples at tt)
     - 3 (tuner_missized)
     - 125 to 160 s (projected; at most 250 s allowed)

*CI.* ``.ci/run`` from a clean clone with an empty HOME:

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, s
     - 2 cores, s
   * - the two venvs
     - 61
     - 66
   * - layout, then klayout-pex on the seven cells beside pytest (1057 tests and one listed miss)
     - 1051
     - 1080
   * - drc, lvs and pex, side by side
     - 35
     - 52
   * - spec stage (weights at five corners, the duty rows' ten samples at tt)
     - 281
     - 914
   * - faults
     - 1437
     - 1642
   * - whole ``.ci/run``
     - 2832 (47 min 12 s)
     - 3703 (61 min 43 s)

The 8-core run was made on commit 607ad77 and the 2-core run on the commit after it, which
differs only in ``make characterize``. A second 8-core run, on 5823bb1 (a smaller reader of
device sizes and these documents), took 3172 s (52 min 52 s): venvs 64 s, layout and
klayout-pex 1091 s, the checks 42 s, the spec stage 388 s and the faults 1627 s. The same work
therefore moves by about 10% between runs on 8 cores, which leaves 7 to 13 minutes of the hour. While the 2-core run extracted scpa6, the four cost runs
above used cores 4 to 7 of the same machine for about eight minutes. klayout-pex adds about 17
minutes ahead of signoff on either machine, and the whole run took 47 minutes on 8 cores and 62 on
2, against 50 to 52 minutes on 2 cores before this change (The whole block, above). signoff
itself took 29 and 43 minutes. The faults and the
duty rows' samples set most of it, and the duty fault (ten runs, two at a time) is the longest
single item on 8 cores.

With the projected runs of the table, amam and hd3 add eight runs to the spec stage and eight to
the faults, of 125 to 170 s each. On 2 cores, two at a time, that is about 11 minutes for each
stage, so about 84 minutes in all. On 8 cores the spec runs share the cores with the duty samples
and the new fault runs stand beside the duty fault, which already takes 24 minutes, so the run
should stay near 50 minutes. Both are projections, not runs.


The tapered slice
-----------------

The tapered slice, the LO taper and the larger pitch did not fit CI's hour at first, and that
state was kept on a branch until the next section's changes. ``.ci/run`` ran from clean clones with empty HOMEs on
commit 56c9104, on cores 2 to 7 (``taskset -c 2-7``) and on cores 0 and 1 at the same time.
Both runs were green, with every fault caught: 88 minutes on 6 cores, past the hour, and 103
minutes on 2 cores, inside the 110 allowed:

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores, s
     - 2 cores, s
     - first slice, 8 cores, s
   * - venvs, layout, then klayout-pex of the seven cells beside pytest (1096 tests, one listed miss)
     - 1886
     - 1934
     - 1112 to 1155
   * - drc, lvs and pex, side by side
     - 67
     - 97
     - 35 to 42
   * - spec stage (weights at five corners, duty at five corners and ten samples at tt)
     - 616
     - 1536
     - 281 to 388
   * - faults (tuner_step_missized runs its ten duty samples one after another)
     - 2816
     - 2729
     - 1437 to 1627
   * - whole ``.ci/run``
     - 5319 (88 min 39 s)
     - 6201 (103 min 21 s)
     - 2832 to 3172

Two costs grew. klayout-pex of the flat scpa6 took 31 minutes at a 1 um halo (doc/extraction.rst,
The halo), against about 17 minutes at 2 um with the first slice, because the slices add about
60% more Metal1, Metal2 and poly edges and the 2.5D engine's time per edge grew with them. One
duty run at tt now takes about 4.7 minutes against about 2.9, with 36 transistors per slice
instead of 14, six tree stages, and output edges of 22 ps that the simulator must resolve. The
fault re-runs the row's ten samples one after another, so it alone takes about 47 minutes.

In that run the spec stage simulated the duty rows on their ten samples at tt only, not at the
five corners.

The block on Magic's extraction
-------------------------------

Three ways back into the hour were tried on the tapered design, each measured on one core of
this machine while other work ran on the rest.

*The duty bench's time step.* A 20 ps maximum step took the tt run from 214 s to 175 s, but moved
the step ratio from 1.22 to 3.10 and the best error from 0.043 to 0.057 points, so it fails the
convergence rule and the bench keeps 10 ps. The run at 10 ps spends 173 s of its 214 s in device
evaluation (11626 time points, 3.6 iterations each), 24 s in factoring and 4 s in solving, and the
same bench on the merged klayout-pex netlists of its cells (114 transistor instances against 428)
ran in 52 s, so its time follows the transistors that Magic writes, one per finger.

*klayout-pex on the block.* Run under a profiler at a 1 um halo it took 29 minutes, 25 of them in
the 2.5D engine's sidewall and fringe passes (doc/extraction.rst, The block on Magic's
extraction). A 0.5 um halo took 24.4 minutes, and a copy of the layout with the Metal1 rails cut at
every slice boundary was no faster. No setting of the engine brings it near the ten minutes that
the faults would leave, so the block's simulation netlist now comes from Magic, which extracts and
merges it in 44 s.

*Fewer fingers in lo_tree.* The tree was redrawn with fingers up to 20 um (NMOS) and 12.6 um
(PMOS), from 149 transistors to 88 (doc/scpa6.rst). Run side by side on two cores of the loaded
machine, the duty bench at tt took 239 s with the old tree and 201 s with the new one, and two
earlier pairs read 251 against 197 s and 285 against 225 s, so about a fifth less. The transistors
fell by 28% but the resistors of Magic's extraction of the tree doubled (1430 against 740), and
factoring rose from 24 to 31 s.

The faults of a row with samples run one at a time. The nested sign-off of tuner_step_missized
is called with ``-j 1``, and with that only one ngspice process runs: in the CI run above on 6
cores, the ten samples' transients ended 297, 262, 277, 260, 302, 302, 266, 279, 266 and 285 s
after the one before. The fault therefore costs ten duty runs back to back, and the spec stage two
rounds of runs on 8 cores, five on 2.

*CI.* ``.ci/run`` from clean clones with empty HOMEs, on cores 0 to 5 (``taskset -c 0-5``) and on
cores 6 and 7 at the same time, on commit 2809e20 (the block on Magic's netlist, the redrawn tree,
klayout-pex of the small cells at 1 um) and on 729a93b (the same with the small cells at 8 um, and
documents). Every run was green, with all five faults caught:

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores, 2809e20, s
     - 2 cores, 2809e20, s
     - 6 cores, 729a93b, s
     - 2 cores, 729a93b, s
   * - venvs, layout, then the extractions beside pytest (1135 tests, one listed miss)
     - 136
     - 194
     - 142
     - 214
   * - spec stage (weights at five corners and the duty rows' ten samples at tt, with drc, lvs
       and pex beside it)
     - 480
     - 1286
     - 415
     - 972
   * - faults (tuner_step_missized runs its ten duty samples one after another)
     - 2436
     - 2251
     - 1721
     - 1756
   * - whole ``.ci/run``
     - 3053 (50 min 53 s)
     - 3731 (62 min 11 s)
     - 2278 (37 min 58 s)
     - 2942 (49 min 2 s)

The faults now set most of the run: ten duty runs back to back, of 221 to 257 s in the first
6-core run and of 153 to 203 s in the second. Beside the first ran the 2-core run's spec stage
and, during its build and spec stage, other simulations of ours; beside the second ran only the
2-core run. On 8 cores the
spec stage takes two rounds of duty runs and the faults stay one at a time, so the 8-core run
should take about as long as the 6-core one, with the 10% spread seen between earlier runs on 8
cores. The amam and hd3 benches will add their own faults beside this one (design review, finding
18).

