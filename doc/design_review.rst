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
       ss_hot on the schematic and was doubled. LO tree and duty bench: not built yet.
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
     - Not built yet (faults tuner_missized and tuner_step_missized).
   * - 4
     - The probe shared a leaf of the LO tree with a coded slice. 64 leaves fed 65 slices, and
       the shared leaf read 71.0% duty against 54.3% elsewhere at tt, with no switching at sf.
     - high
     - The probe is the 64th unit cell of each half, on its own leaf, with its MIM top plate
       on VSS. In cap_array the two probes are drawn exactly as the coded units, at the two
       corners of the core, and their top plates join the VSS ring. The array holds 126 units
       on TOP, so N = 63.
     - cap_array layout and schematic (LVS of cap_array; test_schematic checks the probe
       plates). Duty at the probe after tuning: not built yet.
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
     - Not built yet (measure.duty tests).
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
       the line, and the typical corner gives none).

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
     - Not decided yet. The rule for the tuner part: after tuning, the A-B phase at the two
       probes must stay within a few degrees of 60 at every corner, and the hd3 bench prints
       it. One way is the same tuner type on both paths in release 1, so that both
       corrections move the same edge. That changes the architecture and goes to a design
       reviewer first.
     - Not built yet (tuners and the hd3 bench). The case is written into the pending rows of
       spec:hd3 and of both tuner cells.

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
     - Not decided yet. Candidates are a wider switch (shorter edges, at the cost of gate
       drive), a fixed extra delay on one tree, or tuning against the phase at the load. Any
       of them changes the architecture and goes to a design reviewer with the tuner and
       assembly work.
     - benches/studies/row_timestep.sp at every corner (doc/budget.rst, Simulation step).
       The hd3 bench at the load on the whole block: not built yet. The case is written into
       the pending row of spec:hd3.
