Characterisation
================

Switch slice
------------

The slice bench (``benches/slice.sp``) drives the extracted switch_slice, with wire
resistance and capacitance, from an ideal 2.4 GHz LO with 100 ps ramps (80 ps 10-90%, the
slowest edge the LO tree may deliver at ss_hot). OUT drives its own cap_cmim unit (5.35 x
5.35 um) onto a node held at VDD/2, which stands in for the slowly moving top plate. R_on is
taken from 50 mV forced across the inverter device that is on. The switching charge is the
charge per cycle from VDD and from the LO source of an unloaded slice, per volt and per um of
toggled gate (the inverter and the NAND's LO inputs, 28 um). ``make characterize`` ran the
bench at every corner and gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - R_on pull-down, Ohm
     - 150.0
     - 221.3
     - 121.4
     - 153.4
     - 148.6
   * - R_on pull-up, Ohm
     - 178.2
     - 258.2
     - 120.5
     - 160.6
     - 192.1
   * - switching charge, fF/um
     - 2.56
     - 2.52
     - 2.68
     - 2.56
     - 2.56
   * - LO input charge, fF
     - 17.1
     - 16.4
     - 17.9
     - 17.1
     - 17.2
   * - OUT rise (10-90%), ps
     - 40.8
     - 65.7
     - 27.6
     - 38.0
     - 43.7
   * - OUT fall, ps
     - 41.6
     - 68.9
     - 28.5
     - 43.2
     - 40.5
   * - NAND output rise, ps
     - 54.1
     - 67.3
     - 45.9
     - 49.3
     - 59.4
   * - NAND output fall, ps
     - 49.7
     - 64.5
     - 47.9
     - 52.9
     - 47.9
   * - slowest edge, ps
     - 54.1
     - 68.9
     - 47.9
     - 52.9
     - 59.4
   * - delay LO to OUT, ps
     - 80.1
     - 115.6
     - 58.5
     - 79.4
     - 81.0
   * - duty at OUT for a 50% LO, %
     - 51.7
     - 52.5
     - 50.9
     - 51.2
     - 52.2
   * - OUT of a disabled slice, mV peak
     - 0.80
     - 1.10
     - 0.72
     - 0.79
     - 0.82

The slowest edge at ss_hot is 68.9 ps, inside the 100 ps that the LO path allows. The wiring
adds about 14 Ohm to the pull-down and 7 Ohm to the pull-up at tt (the schematic reads 135.9
and 171.4 Ohm). R_on is the small-signal value near the rail, so the OUT edges are slower than
2.2 R_on C would suggest. The slice alone already stretches the duty cycle by 0.9 to 2.5
points, which the tuners must take up.

LO tree
-------

The tree bench (``benches/tree.sp``) drives the extracted lo_tree, with wire resistance and
capacitance, from an ideal 2.4 GHz source with 30 ps ramps, and loads each row port with its 8
slices' LO input charge (8 x 17.1 fF). It prints the delay from IN to every row port, the skew
between the rows, and the 10-90% edge of every stage. The runs of ``make characterize``
(``signoff sim signoff/scpa6.toml tree --corner CORNER --samples 0``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - delay IN to the probe's row, ps
     - 153.0
     - 213.8
     - 117.1
     - 151.6
     - 155.1
   * - skew between rows, rise / fall, ps
     - 1.8 / 1.0
     - 1.9 / 1.0
     - 1.8 / 1.0
     - 1.8 / 1.1
     - 1.9 / 1.0
   * - even rows against odd rows, ps
     - 0.28
     - 0.30
     - 0.27
     - 0.28
     - 0.29
   * - input stage edges, fall / rise, ps
     - 52.0 / 60.5
     - 69.6 / 83.9
     - 44.8 / 44.3
     - 56.5 / 54.2
     - 47.8 / 64.8
   * - first stage edges, rise / fall, ps
     - 64.4 / 60.9
     - 89.2 / 81.3
     - 48.7 / 49.5
     - 61.7 / 61.7
     - 67.0 / 60.2
   * - trunk edges, fall / rise, ps
     - 41.5 / 49.0
     - 59.2 / 66.7
     - 32.8 / 37.1
     - 42.5 / 45.2
     - 40.9 / 53.1
   * - leaf of the probe's row, rise / fall, ps
     - 74.5 / 66.4
     - 95.7 / 85.8
     - 61.8 / 57.7
     - 70.9 / 67.7
     - 77.9 / 65.4

Every stage stays inside 100 ps at ss_hot, wire included; the slowest is the leaf at 95.7 ps.
The first sizes (a 14/30 um row inverter and a 40/84 um trunk) read 107 ps at the leaf and
129 ps at the trunk at ss_hot, so the rows, the trunk, the first stage and the input stage were
widened in turn. Even rows carry one unit pitch more Metal3 than odd rows, which reads 0.3 ps.
The row skew of 1 to 2 ps is between row ports that differ in where their wire joins the
trunk's tree, and is common to both halves, because half B is the same cell turned.

Duty tuner pair
---------------

The duty bench (``benches/duty.sp``) runs the extracted matched pair with both extracted trees
and one extracted switch_slice with its unit capacitor per path, and steps both tuners through
the 40 states. The runs of ``make characterize`` at every corner without mismatch
(``signoff sim signoff/scpa6.toml duty --corner CORNER --samples 0``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - duty at state 20, A / B, %
     - 50.50 / 50.60
     - 48.51 / 48.54
     - 50.23 / 50.23
     - 50.65 / 50.74
     - 50.35 / 50.42
   * - tuner range at the probe (path A), %
     - 47.98 to 53.03
     - 41.59 to 54.95
     - 48.73 to 51.73
     - 48.14 to 53.21
     - 47.80 to 52.87
   * - best error (duty.error_pct), points
     - 0.015
     - 0.079
     - 0.029
     - 0.071
     - 0.039
   * - state chosen, A / B
     - 15 / 16
     - 25 / 25
     - 18 / 18
     - 16 / 14
     - 18 / 17
   * - largest step over the mean fine step (duty.step_ratio)
     - 1.10
     - 1.14
     - 1.49
     - 1.15
     - 1.07
   * - phase error after tuning (duty.phase_error_deg), degrees
     - 0.30
     - 0.14
     - -0.01
     - 0.23
     - 0.42
   * - latency LO pin to probe, ps
     - 371
     - 562
     - 263
     - 366
     - 377

The bench runs with a 10 ps maximum step, and with 2.5 ps at ff_cold, where a fine step is only
0.1 points (0.4 ps) and the step ratio read 1.78 with 10 ps, 1.57 with 5 ps and 1.49 with 2.5 ps
(doc/budget.rst). With paths A and B identical, the phase error left at a corner (up to 0.42
degrees) comes from the two paths landing on neighbouring states and from the 10 ps step; with
5 ps it read 0.01 to 0.06 degrees. The untuned duty at state 20 is within 1.5 points of 50% at
every corner, and the ranges cover 50% with at least 1.2 points to spare at each end; at ss_hot
50% falls at state 25 of 39.

PMOS-based tuner
----------------

The duty_p bench (``benches/duty_p.sp``) drives two extracted duty_tuner_p from LO_A and LO_B,
each into its wire (15 fF) and an inverter of the tree's input size, with the PMOS column of
Table 8.1 on its gates, and reads the curve at the tuner's output with the same post-script.
The runs of ``make characterize`` (``signoff sim signoff/scpa6.toml duty_p --corner CORNER
--samples 0``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - range, state 0 to state 39 (path A), %
     - 55.25 to 47.43
     - 59.59 to 45.59
     - 53.17 to 48.25
     - 55.30 to 47.40
     - 55.03 to 47.32
   * - duty at state 20, %
     - 51.29
     - 52.27
     - 50.66
     - 51.28
     - 51.13
   * - best error, points
     - 0.076
     - 0.172
     - 0.054
     - 0.105
     - 0.006
   * - largest step over the mean fine step
     - 1.05
     - 1.11
     - 1.11
     - 1.07
     - 1.04
   * - latency LO to the tuner's output, ps
     - 147
     - 226
     - 100
     - 148
     - 146

The PMOS-based tuner lowers its output's duty cycle as k rises, by 7.8 points over the 40
states at tt, so a centre-preserving pair (duty_tuner_n followed by duty_tuner_p) would need the
PMOS tuner driven from 39 - k to move both edges the same way.

Tuned phase over mismatch
-------------------------

``make characterize`` also runs the duty bench with 20 mismatch samples at tt
(``signoff sim signoff/scpa6.toml duty --corner tt --samples 20``) (the row phase
takes the first 10 of them in every ``signoff run``). The figures per sample:

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 samples
     - first 10
   * - duty.phase_error_deg, mean / sigma, degrees
     - 0.49 / 1.64
     - 0.75 / 1.32
   * - mean minus and plus 3 sigma, degrees
     - -4.43 / 5.40
     - -3.21 / 4.71
   * - largest duty.error_pct, points
     - 0.072
     - 0.072
   * - largest duty.step_ratio
     - 1.43
     - 1.43
   * - duty at state 20, least / largest over both paths, %
     - 49.47 / 51.49
     - 49.47 / 51.49

The samples spread the chosen states from 9 to 23, and the phase error from -3.4 to +3.5
degrees. The row allows 12 degrees either side of zero for the mean plus and minus 3 sigma.

Ten samples at ss_hot (also in ``make characterize``) read a phase error of 0.44 degrees mean and
2.06 degrees sigma, so -5.74 to +6.62 degrees for the mean minus and plus 3 sigma, with every
duty.error_pct at or below 0.173 points and every step ratio at or below 1.16.
