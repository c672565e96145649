Design review findings
======================

The architecture of SCPA6 ("SCPA6 and its layout primitives") went through a review before
any design work ("Design review of the SCPA6 plan"), and a second reading of the plan added
further cases. This table keeps every finding that held, with the failing case, how serious it
is, what was changed, and the test or run that now covers it. "Not built yet" means the part
that will carry the test has not been drawn, and the matching row stays in
``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The LO path dies at ss_hot. A fan-out-4 inverter chain took 128 to 139 ps per stage
       against a 208 ps half-period at 1.08 V and 125 C, and lost its swing by the fifth
       stage. At sf the same chain gave 54.8% duty after five stages.
     - high
     - The tree is sized for edge time (every 10-90% edge at or below 100 ps at ss_hot, wire
       included, so a fan-out near 2 and a taper from the tuner). The tuner range comes from
       the simulated spread of the extracted path, with the P/N ratios chosen first to keep
       that spread small.
     - The slice bench prints the slowest edge in the slice at each corner (``make
       characterize``, doc/characterisation.rst). On the extracted slice with wire R and C
       it is 68.9 ps at ss_hot. The first NAND2 (2.5 um NMOS, 3.0 um PMOS) read 142.6 ps at
       ss_hot on the schematic and was doubled. The tree bench (benches/tree.sp, ``make
       characterize``) prints every stage's edges on the extracted lo_tree with wire R and C.
       At ss_hot the slowest is 95.7 ps, at the leaf of the probe's row, after the tree was
       upsized twice from 84 to 129 ps at the trunk. The tuner's own starved nodes are slower
       (doc/characterisation.rst).
   * - 2
     - A dropped MSB unit passes the combined AM-AM sweep. With 31 units in half A's MSB, the
       step at 31 to 32 reads DNL -0.495 LSB and INL 0.25 LSB, because one unit of one half is
       worth half a step of the combined code.
     - high
     - The amam bench adds a sweep of each half alone, where the same fault reads -1.0 LSB.
       The weights row (bit capacitance per half, at most 0.1 LSB) catches the same error
       without a transient.
     - Weights part: the weights bench and the fault msb_unit_weights, which reads 0.5 LSB
       (test_weights, and the faults run of ``signoff run``). AM-AM part (measure.amam and
       msb_unit_dropped): not built yet.
   * - 3
     - A mis-sized device in tuner B is undone by retuning. The resonator rejects the third
       harmonic by about 15 dB and one uncancelled square wave reads about -25 dBc at the
       load, so path B must stay 12 points of duty (18 degrees, 21 ps) off after retuning
       before HD3 crosses -30 dBc.
     - high
     - The HD3 fault is sized from this calculation so that the residual after retuning is
       larger, and a small realistic error (one fine device at twice its width) goes to the
       tuner_step row instead.
     - tuner_step_missized: the [[fault]] on spec:tuner_step, which reads a step ratio of 2.94
       and 2.96 on path B (finding 13). tuner_missized (spec:hd3): not built yet.
   * - 4
     - The probe shared a leaf of the LO tree with a coded slice. 64 leaves fed 65 slices, and
       the shared leaf read 71.0% duty against 54.3% elsewhere at tt, with no switching at sf.
     - high
     - The probe is the 64th unit cell of each half, on its own leaf, with its MIM top plate
       on VSS. In cap_array the two probes are drawn exactly as the coded units, at the two
       corners of the core, and their top plates join the VSS ring. The array holds 126 units
       on TOP, so N = 63.
     - cap_array layout and schematic (LVS of cap_array; test_schematic checks the probe
       plates). The duty bench loads the probe's leaf with an extracted switch_slice and its
       unit capacitor and the other leaves with their LO input charge, and measures the duty
       there. The comparison with the hd3 bench's duty at the same state: not built yet.
   * - 5
     - AM-AM windows that include the resonator's settling. With an envelope time constant of
       0.27 ns (0.64 cycles), an ideal array stepped through 0, 31, 32 and 63 with 8-cycle
       holds read DNL +1.56 LSB.
     - medium
     - At least 5 cycles are skipped after a 31-LSB step and about 3 after a 1-LSB step, the
       codes are ordered so that the DNL codes follow small steps, and the inductor may start
       at its steady-state current.
     - Not built yet (measure.amam test on an ideal-switch array).
   * - 6
     - Duty windows shorter than the latency from the tuner to the probe. With three periods
       per code and two periods of latency at ss_hot, codes at 49.4% and 50.6% read 49.8% and
       a coarse step of 2.4 fine steps read 1.93.
     - medium
     - The duty bench measures the latency at each corner and starts each window one cycle
       after it, with at least two clean periods. A window with fewer edges than expected
       fails.
     - tests/test_measure_duty.py: a probe that follows each state 2.3 periods late still reads
       each state's own duty, a schedule too short for the latency fails, and a state window
       without edges fails. The bench holds each state for 4 periods and the windows start one
       period after the measured latency (about 360 ps at tt).
   * - 7
     - CI did not fit in 60 minutes on 2 cores. Five corners, the samples of every row and the
       faults that re-run spec rows came to 57 to 119 minutes before DRC, LVS and extraction.
     - high
     - The maximum time step is chosen by a convergence check, the hd3 tuning search is short,
       settling is cut with steady-state initial conditions and ordered codes, and the code-32
       efficiency comes from the full-code transient. Measured times replace estimates as each
       bench lands.
     - doc/budget.rst, with .ci/run timed on two cores for each part that lands, and the
       time-step check on an extracted row of 16 slices with their units and a scaled
       resonator (doc/budget.rst, Simulation step). Transient benches of the block: not
       built yet.
   * - 8
     - The loss budget left out the series loss. At R_L = 10 Ohm with R_ind = 3 Ohm and
       2 Ohm of switches, full code gives 9.7 to 9.9 dBm and about 34% before the drivers,
       and 20 to 25% with them, against 10.5 dBm and 45% in the first plan.
     - medium (stretch rows only)
     - alfscpaprims.sizing computes P_out from the series current and the input power from
       C_in and the measured gate drive, and the design point is chosen from it. The stretch
       rows keep their limits and are reported with the best figure reached.
     - alfscpaprims.sizing, held by tests/test_sizing.py to an ideal-switch ngspice bench
       (benches/ideal_array.sp) within 2% in P_out, C_in, PAE and R_sw at codes 63, 32 and
       16. The bench showed that R_sw depends on the code, because disabled units sit on
       their pull-down, and the model follows it. The design point (R_L = 4 Ohm) and its
       figures are in doc/sizing.rst. Transistor-level check on the extracted block: not
       built yet.
   * - 9
     - Monte Carlo that varies no capacitor. The kit's cap_cmim applies its 1%/root(area)
       mismatch only with mm_ok=1, Magic's netlist drops the parameter, and the kit's xschem
       symbol never writes it.
     - medium
     - The project's unit symbol writes mm_ok=1 on every cap_cmim. In this kit the mismatch
       library (cap_typ_mismatch, which the sampled runs load) also sets mm_ok=1 as the
       subcircuit's default, so a line without the parameter, as Magic writes it, is varied
       as well. No 'tool:' row is needed for it.
     - test_schematic (every cap_cmim of the netlisted schematic carries mm_ok=1) and
       test_mismatch (two seeds give different unit capacitances, with and without mm_ok on
       the line, and the typical corner gives none). cap_array and scpa6 are now simulated on
       the klayout-pex netlists, which carry mm_ok=1 on every cap_cmim; test_kpex writes two
       units as those netlists do and reads different capacitances for two seeds.

Findings of the review of the tuner change
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Tuners that move opposite edges turn duty correction into phase error (the same case
       as 2.1): at a corner 4.8 points off, the A-B phase reaches 77.3 degrees with both duty
       cycles at 50%, and HD3 -29.3 dBc.
     - high
     - Both paths use duty_tuner_n, as a matched pair.
     - duty.phase_error_deg at every corner (make characterize) and over the samples of the
       row phase.
   * - 11
     - The HD3 fault cannot live in a shared tuner cell: shrinking a restoring inverter of
       duty_tuner_n delays both paths alike, and retuning restores both.
     - high
     - The fault tuner_missized points tuner B's instance at a copy cell, in the schematic and
       the layout alike.
     - Not built yet: it needs the hd3 bench on the whole block. The copy-cell mechanism is in
       use for tuner_step_missized.
   * - 12
     - After one-edge tuning the A-B error is the difference between the paths in the delay
       of the untuned edge. In 16 copies of a 13-stage path that edge spread by 5.2 ps sigma
       at tt, and one pair of eight reached 17.1 degrees.
     - high
     - The row phase bounds the mean plus and minus 3 sigma of duty.phase_error_deg over 10
       samples to 12 degrees. The path is 10 stages, the devices on the untuned edge are wide
       (the tree's with fingers of 7.5 to 10.5 um), and the tuner's offset is set on the
       starved side.
     - The row phase over 10 samples in every ``signoff run``, and 20 samples in ``make
       characterize`` (doc/characterisation.rst).
   * - 13
     - Doubling one fine device may not fail tuner_step: with eq. 3.16 sizing its step grows by
       2(n_i + S_i)/(n_i + 2 S_i), 1.71 for S_0 = 5 and 1.85 for S_0 = 11.
     - medium
     - The fault tuner_step_missized draws the first fine device at four times its width, which
       eq. 3.15 puts at 2.97 mean fine steps, in a copy cell used only by tuner B.
     - tests/test_tuning.py (both ratios above and the patch's width), and the [[fault]]
       tuner_step_missized on spec:tuner_step (2.94 and 2.96 measured on path B).

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Tuners that move opposite edges turn duty correction into an A-B phase error. Tuner A
       (NMOS) and tuner B (PMOS) each correct the duty by moving a different edge, so at a
       skewed corner (54.8% untuned) each moves its edge by 20 ps and the two pulse centres
       shift 10 ps in opposite directions. The A-B phase becomes 77.3 degrees with both duty
       cycles at exactly 50%. An ideal-source run (benches/studies/phase_hd3.sp, two 50%
       drives of 63 units each into the series resonator with 3 Ohm of inductor loss and
       2 Ohm of switches) reads HD3 at the load of -113 dBc (the numerical floor) at 60
       degrees, -30.0 dBc at 76 degrees, -29.3 dBc at 77.3 degrees and -24.2 dBc at 90
       degrees. So 16 degrees of phase error use the whole limit before any duty error or
       path delay mismatch is added.
     - high
     - Both paths use the NMOS-based tuner duty_tuner_n as a matched pair (findings 10 to 13
       below), so both corrections move the same edge.
     - The duty bench's phase figure (duty.phase_error_deg) on the row phase, over the 10
       mismatch samples at tt in every ``signoff run``, and at every corner in ``make
       characterize``.


Findings of the review of the LO path as built
----------------------------------------------

One reviewer read the plan, the specification and a description of the tuners, the LO tree and
the duty bench as built (four tree inverters, so ten inversions from LO pin to probe; the tree's
buffers beside the array and only wires under the units; lumped leaf loads at the tree's row
ports), and worked the cases on a model of one path with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8.1
     - At ss_hot the tuned A-B phase spreads more than at tt. The model gave a sigma of 4.3
       degrees at ss_hot with both paths on one state (mean plus 3 sigma 14.0), and 2.8 with
       each path tuned to its own state (mean plus 3 sigma 10.3), against 2.6 at tt. The
       kit varies L by an absolute 2 nm per instance, so wider devices barely narrow it; the
       spread follows the untuned edge's delay (536 ps over ten stages at ss_hot).
     - medium
     - None in the design yet. The row phase takes its samples at tt, where the extracted pair
       reads mean plus and minus 3 sigma well inside 12 degrees (doc/characterisation.rst). Magic
       writes one instance per finger, so the L draw averages over a device's fingers in the
       signed-off netlist, which the one-instance model did not. The centre-preserving fallback
       stays the next step if a sampled run at ss_hot shows the spread.
     - The row phase (10 samples at tt in CI). Ten samples at ss_hot on the extracted pair in ``make
       characterize`` read 0.44 degrees mean and 2.06 sigma (-5.74 to +6.62), and 20 samples at tt
       read 0.49 and 1.64 (doc/characterisation.rst).
   * - 8.2
     - At ss_hot the untuned edge moves with the tuner state, because the tree does not settle
       in the short half of a 40% pulse: 518.8 ps at k = 0, 541.0 ps at k = 39 in the model.
       Two paths tuned to states 10 apart add about 3 degrees.
     - medium
     - The tree was upsized for edge time (every stage at or below 96 ps at ss_hot on the
       extracted tree with wire resistance), which also shortens the settling.
     - Not covered: the duty bench prints the largest and least latency of each path, not the
       untuned edge's delay per state.
   * - 8.3
     - The two halves' row tracks run side by side under every row, but each lo_tree is
       extracted alone, so the duty bench leaves out their coupling. About 4 fF per row would
       shift the phase by -0.4 degrees at tt and -0.9 at ss_hot, the same sign in every
       sample.
     - low
     - Half A's tracks lie above the slices' LO line and half B's below it, 0.82 um apart at the
       closest. The hd3 bench on the extracted scpa6 will see the coupling.
     - Not built yet (hd3 bench).
   * - 8.4
     - A disabled slice takes 10.6 fF of LO charge against 17.3 fF enabled, so the tree's delay
       and the duty move with the amplitude code (13 ps earlier and -0.33 points at tt with
       every coded slice off).
     - low
     - None needed: both halves move alike at every code, so the phase row and full-code HD3
       are unaffected. It is AM-PM of the block, for the amam characterisation.
     - Not built yet (amam bench).
   * - 8.5
     - The coarse stage's starved node is slower than the 100 ps that the plan allows on the LO
       path: 115 ps (10-90%) at ss_hot in state 0, 84 ps in state 20 and 47 ps in state 39, on
       the tuner's schematic with the extracted tree and slice.
     - medium
     - Not fixed. The slow edge at that node is how the tuner delays its edge, and the restoring
       inverter behind it gives 37 to 66 ps. Every other node of the path meets 100 ps at
       ss_hot.
     - Listed as open in the closing note of this work.

   * - 8.6
     - The plan's fallback has both tuners of a path raise the duty cycle as k rises, driven
       through the two columns of Table 8.1. On the extracted duty_tuner_p driven that way, the
       duty at its output falls from 55.25% at state 0 to 47.43% at state 39 (tt), as the
       thesis describes for a PMOS-based tuner followed by an inverter.
     - low
     - None now (release 1 does not use the fallback). A centre-preserving pair needs the
       PMOS tuner on the codes of state 39 - k.
     - The duty_p bench (doc/characterisation.rst).

The reviewer also read the checkerboard as plain, in which a turn by 180 degrees keeps a site's
colour and tree B would land on half A. The map of cap_array is mirrored about its vertical
centre line, so the turn maps half A onto half B and probe A onto probe B; test_lo_tree checks
every leaf of the turned tree against the map.

Cases found while sizing the switch slice
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - The load current skews half A against half B. In a row of 16 extracted slices with
       their units and the scaled resonator, driven by ideal LO sources exactly 60 degrees
       apart, the OUTs of the two halves are 13.7 degrees further apart than 60 at tt and
       24.1 degrees at ss_hot, and HD3 at R_L is already -33.8 dBc at tt and -31.2 dBc at
       ss_hot before any tree, tuner or mismatch error. With TOP held at a DC source the skew
       is zero. The series current has opposite signs at the rising edges of the two halves,
       so it speeds one and slows the other. The probes carry no series current, so neither
       the duty bench, nor the tuning, nor the phase row sees this skew.
     - high
     - The slice got more drive where it meets the load current: the NAND2 and the first
       inverter stay, and two inverters follow, to a 20/48 um output stage (findings 14 and
       15 below). A fixed extra delay on one tree was not taken, because it is right at one
       code and one corner only and leaves the probes off 60 degrees after tuning.
     - The row study and the extracted row of doc/sizing.rst (Slice against the
       load-current skew): 3.36, 6.75 and 1.61 degrees at tt, ss_hot and ff_cold, where the
       first slice read 13.4, 23.5 and 7.1. The block runs at codes 63 and 32 (finding 14).
       The hd3 bench at the load: not built yet, in the pending row of spec:hd3.

Findings of the review of the change for the load-current skew
--------------------------------------------------------------

After the first block was simulated, the plan was changed: the slice gets drive against the
load-current skew, the klayout-pex netlist of the block is handed to signoff, and the CI
budget is set from measured costs. One reviewer worked cases through the change with a
126-unit array of schematic slices and the tuner's output inverter.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The skew bends the AM-AM curve and fails inl. The two halves' fundamental falls as
       cos((60 + skew) / 2), and the skew grows with the code. A 126-unit array at ss_hot
       with the first slice read INL 3.27 LSB at code 32, and the first block's fundamentals
       at codes 63 and 32 (block bench, Magic's netlist) imply 1.67 LSB at tt and 2.83 at
       ss_hot.
     - high
     - The slice is sized against the INL: the skew of the coded units at full code at most
       6.5 degrees at every corner in the extracted block. The slice became a taper (NAND2,
       then inverters of 5/12, 10/24 and 20/48 um), chosen by the row study of doc/sizing.rst
       (Slice against the load-current skew).
     - ``benches/studies/block_codes.py`` on the klayout-pex netlist of the block at tt,
       ss_hot and ff_cold (doc/sizing.rst, The block with the tapered slice): skew at full code 1.03, 2.33 and 0.51 degrees and INL at code 32 of 0.144, 0.375 and 0.138 LSB, against 11.9 degrees and 1.56 LSB at tt with the first slice.
       On the signed-off block (Magic's netlist, the redrawn tree): skew 1.10, 2.53 and 0.84
       degrees, INL 0.224, 0.490 and 0.123 LSB.
       The rows inl and hd3 hold it once their benches land (not built yet).
   * - 15
     - Twice the drive misses at ss_hot. The row's skew at ss_hot times the drive scale s is
       about 25.7 degrees from s = 1.5 on, so s = 2 leaves about 10.5 degrees in the block.
     - medium
     - The drive is sized from the measured law at ss_hot. The chosen output stage is four
       times the first slice's inverter.
     - ``benches/studies/slice_sizes.py`` at tt, ss_hot and ff_cold, the extracted row of
       the chosen slice (``benches/studies/row_timestep.py --corner``), and the block runs
       above.
   * - 16
     - The tuner's output stage misses the edge rule with the larger tree. The tuner's
       restoring inverter (5/12 um) drove the tree's input stage through about 140 um of
       Metal4 with 117 / 113 ps edges at ss_hot on schematic devices, and with the input
       stage doubled the output never reached 90%.
     - medium
     - lo_tree starts with a receiver (5/12 um) and a predriver (10/24 um), so the path from
       the tuner keeps its polarity with six inversions and the tuner drives 17 um of gate
       plus the route. The row inverters grew to 21/45.5 um for the longer rows of the larger
       pitch.
     - The tree bench is driven from an extracted duty_tuner_n at state 20 through a pi model
       of the route, and prints every stage's 10-90% edge from the tuner's output to the leaf
       (``make characterize``): the slowest it prints is the input stage at 98.4 ps at ss_hot, the
       leaf 96.6 ps, the tuner's output 62 to 64 ps. Open: probes at the row inverters' gates,
       at the far end of the trunk's feed, read 121 to 123 ps at ss_hot (doc/characterisation.rst,
       LO tree).
   * - 17
     - The 2-core budget did not close on Magic's netlist. The amam and hd3 benches add 26
       block runs, and at 300 s each CI passes 110 minutes on 2 cores.
     - medium
     - The block is simulated on the klayout-pex netlist with fingers merged with m and KLU
       (doc/extraction.rst), at 5.6 to 7.2 s per ns at the five corners with the first slice.
     - doc/budget.rst, with ``.ci/run`` timed on 8 and on 2 cores at each landing that adds a
       bench. With the tapered slice CI took 89 minutes on 6 cores until the block moved to
       Magic's netlist and the tree was redrawn with fewer fingers (findings 18 to 23): 38 to 51
       minutes on 6 cores and 49 to 62 on 2 (Run times, The block on Magic's extraction).

Findings of the review of the extraction change
-----------------------------------------------

With the tapered slice CI took 89 minutes on 6 cores. The change that brought it back moves the
block's simulation netlist from klayout-pex to Magic's flat capacitance extraction with the same
finger merging, and redraws lo_tree with fewer, taller fingers. One reviewer worked cases through
it with Magic, ngspice and the kit's models, given the plan, the change and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The projection counts only the duty runs. The amam and hd3 benches add 18 spec runs and
       8 fault runs of up to 250 s each, and the faults of a row with samples run one at a
       time (the nested signoff call of a fault carries ``-j 1``). At 250 s per block run CI
       would take about 88 minutes on 8 cores.
     - high
     - The budget of this change covers the benches that exist. The fault behaviour is
       recorded with its evidence in doc/budget.rst (The block on Magic's extraction), and the
       amam and hd3 issues must size their runs against it.
     - ``.ci/run`` timed on 8 and on 2 cores for this change (doc/budget.rst). Open for the
       amam and hd3 benches.
   * - 19
     - Magic drops small capacitors. The kit's Magic setup sets ``ext2spice cthresh`` to 2 fF,
       which removes every coupling under 2 fF, for example both 1.74 fF couplings of a 20 um
       Metal2 wire between two neighbours 0.5 um away, and signoff's pex check (at least half of
       Magic's capacitance) would not see it.
     - high
     - The extraction script sets ``ext2spice cthresh 0``.
     - ``tests/test_magic.py``: the script's commands, and the merged netlist of the extracted
       switch_slice keeping every capacitor of Magic's netlist.
   * - 20
     - Fewer fingers are not neutral under mismatch. The kit draws dl and dw once per instance,
       so a 48 um PMOS as one instance of m = 12 reads 2.29% drive sigma against 0.75% as 12
       separate fingers, and the tree's share of the untuned edge's spread grows. The finger
       width also moves the nominal drive (NMOS +5.5%, PMOS -1.3% from 2 to 4 um fingers at
       tt), about +0.2 point of untuned duty at tt and +0.5 at ss_hot in a chain.
     - medium
     - The duty rows and the phase row are measured again with the redrawn tree, at the five
       corners and the ten samples, and the tuner range is checked against the new untuned
       duty.
     - The spec stage of every CI run (ten samples at tt), and the duty bench at the five
       corners (doc/characterisation.rst).
   * - 21
     - Merging with m is exact only at the nominal point. One instance with m fingers takes
       one mismatch draw where the fingers apart take m, so an inverter of 5 x 4 um NMOS and
       12 x 4 um PMOS read a rise-delay sigma of 0.35 ps merged against 0.10 ps apart. The
       block's sampled rows would read more PMOS mismatch than the duty bench gives the same
       devices. This holds for klayout-pex's merge too.
     - medium
     - None yet, because no row with samples runs on the block. The amam issue chooses the form
       for the sampled block rows and states it in doc/extraction.rst.
     - Open for the amam and hd3 benches.
   * - 22
     - The two extractors model sidewall coupling differently. The installed Magic (8.3.629)
       uses the full coefficient of the tech file (19.16 fF for two 100 um Metal1 lines 0.2 um
       apart), and klayout-pex's remark on Magic before 8.3.679 implies half. The first block's
       net-by-net ratios predate the taper.
     - medium
     - doc/extraction.rst names both versions and the convention, and compares the tapered
       block on both netlists at tt and ss_hot.
     - doc/extraction.rst (The block on Magic's extraction): fundamental 0.8 to 1.0% higher on
       Magic's netlist, skew within 0.5 degree, implied INL at code 32 at most 0.49 LSB.
   * - 23
     - The documents no longer match the flow: the plan's Extraction section names klayout-pex
       for the block, and older figures of the block came from klayout-pex.
     - low
     - doc/extraction.rst, doc/scpa6.rst and the README say which extraction the block is
       signed off on, and every figure keeps the name of the netlist it came from. The plan's
       Extraction section is not the project's to edit, so this table records the departure.
     - This table.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - An LO narrower than 50% at LO_A, LO_B, as from the kit's sg13g2_buf_4, leaves 50%
       outside the tuners' range at ss_hot.
     - medium
     - The README's port table states the drive.
     - No run: no bench buffers the LO.
