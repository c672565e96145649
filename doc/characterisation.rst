Characterisation
================

Switch slice
------------

The slice is a NAND2 of LO and EN followed by a taper of three inverters (5/12, 10/24 and
20/48 um), the last of which drives the unit's bottom plate. The slice bench
(``benches/slice.sp``) drives the extracted switch_slice, with wire resistance and
capacitance, from an ideal 2.4 GHz LO with 100 ps ramps (80 ps 10-90%, the slowest edge the LO
tree may deliver at ss_hot). OUT drives its own cap_cmim unit (5.35 x 5.35 um) onto a node held
at VDD/2, which stands in for the slowly moving top plate. R_on is taken from 50 mV forced
across the output device that is on. The switching charge is the charge per cycle from VDD and
from the LO source of an unloaded slice, per volt and per um of toggled gate (the three
inverters and the NAND's LO inputs, 130 um). The runs ``signoff sim signoff/scpa6.toml slice
--corner CORNER --samples 0`` (as in ``make characterize``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - R_on pull-down, Ohm
     - 39.9
     - 57.7
     - 32.8
     - 40.8
     - 39.6
   * - R_on pull-up, Ohm
     - 46.8
     - 67.1
     - 32.3
     - 42.4
     - 50.3
   * - switching charge, fF/um
     - 2.36
     - 2.31
     - 2.44
     - 2.36
     - 2.35
   * - LO input charge, fF
     - 17.1
     - 16.2
     - 17.9
     - 17.1
     - 17.1
   * - OUT rise / fall (10-90%), ps
     - 24.6 / 24.1
     - 37.6 / 37.6
     - 17.1 / 17.0
     - 23.9 / 24.4
     - 25.4 / 24.0
   * - NAND output rise / fall, ps
     - 55.2 / 50.0
     - 68.6 / 64.6
     - 45.5 / 46.5
     - 49.8 / 53.2
     - 60.7 / 48.0
   * - first inverter rise / fall, ps
     - 49.5 / 47.1
     - 67.8 / 67.8
     - 37.4 / 38.1
     - 43.4 / 50.8
     - 55.3 / 44.2
   * - second inverter rise / fall, ps
     - 57.9 / 54.8
     - 84.3 / 81.1
     - 41.3 / 40.8
     - 55.9 / 55.7
     - 59.6 / 54.4
   * - slowest edge, ps
     - 57.9
     - 84.3
     - 46.5
     - 55.9
     - 60.7
   * - delay LO to OUT, ps
     - 132.1
     - 193.5
     - 95.2
     - 131.0
     - 133.6
   * - duty at OUT for a 50% LO, %
     - 51.4
     - 51.8
     - 50.7
     - 50.6
     - 52.2
   * - OUT of a disabled slice, mV peak
     - 0.018
     - 0.024
     - 0.016
     - 0.018
     - 0.019

The slowest edge at ss_hot is 84.3 ps, at the second inverter, inside the 100 ps that the LO
path allows. The output stage is four times the first slice's inverter (5/12 um), whose R_on
read 150.0 and 178.2 Ohm at tt, and its OUT edges fall from about 41 ps to 24 ps. The NAND2
and with it the LO input charge are as they were. The taper adds about 52 ps to the delay from
LO to OUT at tt, which both paths share, and the slice stretches the duty cycle by 0.6 to 2.2
points, which the tuners take up.

LO tree
-------

Each tree starts with a receiver (5/12 um) and a predriver (10/24 um) that take the tuner's
output, then the input, first and trunk stages in the buffer column, and one row inverter
(21/45.5 um) for each row of 8 slices. The path from the tuner to the leaves has six
inversions, so a leaf rises after the tuner's output rises. The tree bench
(``benches/tree.sp``) drives the extracted lo_tree, with wire resistance and capacitance, from
an extracted duty_tuner_n at state 20, fed by an ideal 2.4 GHz LO with 30 ps ramps, through a
pi model of the route between them in scpa6 (14.6 fF and 128 Ohm). Each row port carries its 8
slices' LO input charge (8 x 17.1 fF). It prints the delay from IN to every row port, the skew
between the rows, and the 10-90% edge of every stage from the tuner's output to the leaf. The
runs ``signoff sim signoff/scpa6.toml tree --corner CORNER --samples 0`` (as in ``make
characterize``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - delay IN to the probe's row, ps
     - 231.4
     - 335.1
     - 169.9
     - 229.0
     - 234.9
   * - latency LO to the probe's row, ps
     - 343.1
     - 507.4
     - 247.2
     - 338.9
     - 348.7
   * - skew between rows, rise / fall, ps
     - 3.3 / 2.7
     - 3.4 / 2.6
     - 3.2 / 2.7
     - 3.2 / 2.8
     - 3.4 / 2.7
   * - tuner output rise / fall, ps
     - 41.9 / 41.3
     - 62.7 / 63.5
     - 29.7 / 30.6
     - 38.6 / 42.9
     - 45.4 / 40.3
   * - tree IN (end of route) rise / fall, ps
     - 48.4 / 47.0
     - 67.4 / 67.7
     - 37.7 / 39.1
     - 43.8 / 49.7
     - 53.1 / 45.1
   * - receiver rise / fall, ps
     - 56.0 / 50.2
     - 79.3 / 73.2
     - 39.6 / 40.6
     - 49.0 / 54.1
     - 61.5 / 47.0
   * - predriver rise / fall, ps
     - 42.7 / 38.3
     - 61.5 / 56.2
     - 31.2 / 30.2
     - 39.1 / 40.1
     - 46.9 / 37.1
   * - input stage rise / fall, ps
     - 68.5 / 58.9
     - 98.4 / 82.3
     - 49.0 / 48.3
     - 62.4 / 63.2
     - 72.8 / 55.1
   * - first stage rise / fall, ps
     - 64.9 / 55.5
     - 90.3 / 74.7
     - 48.6 / 45.4
     - 61.7 / 57.0
     - 67.6 / 54.2
   * - trunk rise / fall, ps
     - 58.0 / 46.2
     - 79.3 / 65.4
     - 43.2 / 37.3
     - 52.4 / 47.6
     - 64.4 / 45.4
   * - leaf of the probe's row, rise / fall, ps
     - 78.0 / 71.5
     - 96.6 / 88.4
     - 66.8 / 63.8
     - 74.9 / 72.5
     - 81.0 / 70.9

Every edge that the bench prints, from the tuner's output to the leaf, stays inside 100 ps at
ss_hot, wire included. The slowest is the input stage's rise at 98.4 ps, then the leaf at
96.6 ps. The tuner's output edge is 62 to 64 ps at ss_hot, where it was 117 ps into the old input
stage (design review, finding 16). With the unit pitch at 10.79 x 11.6 um the rows are longer, and
row inverters of 17.25/37.5 um read 102.0 ps at the leaf at ss_hot, so they were widened to
21/45.5 um. Even rows carry one unit pitch more Metal3 than odd rows. The row skew of 3 ps is
between row ports that differ in where their wire joins the trunk's tree, and is common to both
halves, because half B is the same cell turned.

The bench reads each stage at the node that Magic gives the stage's net name, which is one piece
of the net. For the trunk that is near its drains. Probes added to the deck for one run at ss_hot
(not kept) read 121 to 123 ps rising and 111 to 113 ps falling at the row inverters' gates, at the
far end of the trunk's feed, in the tree as redrawn with fewer fingers and 122 to 125 ps in the
tree before it. That edge is past the 100 ps of finding 16 and stays open (design review, finding
16). The leaf edges, which drive the slices, are inside.

The table above is of the tree redrawn with fewer, longer fingers (88 transistors where Magic
writes one per finger, 149 before), which runs the duty bench about a fifth faster. Against the
tree before it, the slowest edges moved by less than 4 ps, the receiver's rise by 7 ps.

The route's capacitance is that of net tuned_a in the klayout-pex netlist of scpa6 (20.3 fF)
less the tuner's OUT and the tree's IN, which the bench already holds. Both extractions of scpa6
are capacitance only, so the resistance comes from the drawing (185 um of Metal4 and one Via2
and one Via3 cut at each end, worst case). The route's RC is about 3 ps.

Duty tuner pair
---------------

The duty bench (``benches/duty.sp``) runs the extracted matched pair with both extracted trees
and one extracted switch_slice with its unit capacitor per path, and steps both tuners through
the 40 states. The path from each LO pin to its probe now holds the tree's receiver and
predriver and the slice's two added inverters. The runs ``signoff sim signoff/scpa6.toml duty
--corner CORNER --samples 0`` (as in ``make characterize``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - duty at state 20, A / B, %
     - 50.06 / 50.23
     - 46.61 / 46.70
     - 49.82 / 49.82
     - 48.78 / 48.89
     - 50.96 / 51.02
   * - tuner range at the probe (path A), %
     - 47.77 to 52.41
     - 40.37 to 52.74
     - 48.38 to 51.28
     - 46.50 to 51.13
     - 48.66 to 53.26
   * - best error (duty.error_pct), points
     - 0.056
     - 0.125
     - 0.002
     - 0.045
     - 0.061
   * - state chosen, A / B
     - 20 / 18
     - 30 / 30
     - 22 / 22
     - 30 / 30
     - 12 / 11
   * - largest step over the mean fine step (duty.step_ratio)
     - 1.23
     - 1.10
     - 1.04
     - 1.29
     - 1.15
   * - phase error after tuning (duty.phase_error_deg), degrees
     - 0.90
     - 0.27
     - 0.00
     - 0.58
     - 0.41
   * - latency LO pin to probe, ps
     - 473
     - 716
     - 336
     - 470
     - 478

These runs are of the tree redrawn with fewer, longer fingers. With the first slice and the tree
without its taper, the latency was 371 ps at tt and 562 ps at ss_hot, and state 20 read 50.50% at
tt and 48.51% at ss_hot. The longer path moves the untuned duty cycle most at ss_hot (46.6% at
state 20), where 50% falls at state 30 of 39 with 2.7 points of range to spare. The least room
between 50% and an end of the range is 1.13 points (sf, high end), then 1.28 (ff_cold, high end)
and 1.34 (fs, low end), so the tuner was left as it was. The redrawn tree moved state 20 by at
most 0.21 point from the tree before it (ss_hot), and the least room from 1.18 to 1.13 points.

The bench runs with a 10 ps maximum step, and with 2.5 ps at ff_cold, where a fine step is only
0.1 points (0.4 ps) and the step ratio read 1.78 with 10 ps, 1.57 with 5 ps and 1.49 with 2.5 ps
(doc/budget.rst, first slice). With paths A and B identical, the phase error left at a corner
(up to 0.56 degrees) comes from the two paths landing on neighbouring states and from the
10 ps step.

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
