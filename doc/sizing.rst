Sizing of SCPA6
===============

The array is sized from the thesis equations for one array driven by two waveforms ("A High
Efficiency Switched-Capacitor Power Amplifier with Real-Time Calibration for Harmonic
Suppression", section 2.4), with the series losses and the gate drive added. Everything below
lives in ``alfscpaprims.sizing``, and ``python -m alfscpaprims.sizing`` prints the tables of
this page. The chosen numbers are in ``alfscpaprims.design``.

Design point
------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Value
   * - load seen by the array, R_L
     - 4 Ohm
   * - loaded Q of the resonator, wL / R_L
     - 3
   * - inductor Q (stated)
     - 10 at 2.4 GHz, so R_ind = 1.2 Ohm
   * - C_array (126 units on TOP)
     - 5.526 pF
   * - L
     - 0.796 nH
   * - unit capacitor
     - cap_cmim 5.35 x 5.35 um, 43.79 fF from the model card, 44.83 fF extracted
   * - unit cell pitch
     - 10.79 x 11.6 um
   * - slice output inverter
     - NMOS 20 um (8 fingers), PMOS 48 um (8 fingers), L = 0.13 um
   * - slice taper ahead of it
     - inverters of NMOS 5 / PMOS 12 um and NMOS 10 / PMOS 24 um
   * - slice NAND2
     - NMOS 5 um and PMOS 6 um per device (2 fingers each), L = 0.13 um

We kept the loaded Q at 3 because the resonator's rejection of the third harmonic falls with
it, and the hd3 row is binding. The inductor Q is the stated 10, a realistic value for an
on-chip inductor at 2.4 GHz. With the loaded Q fixed, the full-code efficiency hardly depends
on R_L once the switch scales with 1/R_L, but P_out grows as 1/R_L, so R_L was lowered from the
starting point's 10 Ohm until the model gave the 13 dBm of the pout stretch row with some
margin. The unit capacitor follows from C_array = 1 / (w Q_L R_L), and the array was redrawn
at the larger unit and pitch.

The first switch width was chosen by the search in ``alfscpaprims.sizing`` over R_L of 4 to
10 Ohm, NMOS widths of 3 to 8 um and P/N ratios of 2 to 2.7, with the NAND scaled with the
inverter. The optimum is flat, and the first slice had a 5/12 um inverter. That slice left the
two halves 12 to 19 degrees further apart than 60 at full code, which bends the AM-AM curve past
the inl row, so the switch is now sized against the load-current skew (next section) and not
for efficiency. The search still runs and prints its optimum, which the design no longer
follows.

The NAND2 was first drawn with 2.5 um NMOS and 3.0 um PMOS. The slice bench on the schematic
then read a 142.6 ps edge on the NAND output at ss_hot, above the 100 ps of the LO-path rule.
Doubling the NAND brought it to 68.9 ps on the extracted slice (wire R and C), at the cost of
17.1 fF of LO input per slice instead of about 11 fF.

Figures of the model
--------------------

From ``python -m alfscpaprims.sizing`` at the design point, tt, with R_on of 733 Ohm um
(NMOS) and 1980 Ohm um (PMOS) and a switching charge of 2.56 fF per um of toggled gate per
volt (the slice bench at tt on the first slice, see doc/characterisation.rst). "Array eff"
counts the series losses and the C_in loss only. "Eff" adds the gate drive of the slices (the
three inverters of every enabled slice and the NAND's LO inputs of all of them) and, as an
estimate, of the LO trees and tuners (as much gate width again as the slices' LO inputs), and
the two always-enabled probes, which switch their own units onto VSS.

.. list-table::
   :header-rows: 1

   * - Code
     - Ideal P_out, dBm
     - Ideal PAE
     - C_in, pF
     - R_sw, Ohm
     - P_out, dBm
     - Array eff
     - Gate drive, mW
     - Eff
   * - 63
     - 17.38
     - 85.1%
     - 2.763
     - 0.309
     - 14.60
     - 58.5%
     - 159.7
     - 13.8%
   * - 32
     - 11.50
     - 66.1%
     - 2.094
     - 0.300
     - 8.73
     - 42.7%
     - 94.4
     - 6.7%
   * - 16
     - 5.48
     - 45.5%
     - 1.225
     - 0.296
     - 2.72
     - 27.5%
     - 60.7
     - 2.8%

R_sw depends on the code because a disabled unit still sits on its pull-down, so R_sw =
(n (R_n + R_p) + (2N - 2n) R_n) / (2N)^2. With the first slice (5/12 um) the model gave 13.25
dBm and 24.0% at full code. The 20/48 um switch takes R_sw from 1.24 to 0.31 Ohm, which buys
1.35 dB, and the taper's gate drive costs the efficiency about as much again as it cost before.

Check against ngspice
---------------------

``benches/ideal_array.sp`` drives three lumped capacitors (n units on LO_A, n units on LO_B 60
degrees later, the rest on VSS) through ideal switches into the series resonator, and takes
the fundamental at R_L and the supply charge over whole cycles in steady state. The test
``tests/test_sizing.py`` runs it at codes 63, 32 and 16 and holds P_out, C_in, PAE and R_sw to
the module within 2%. A run of the bench at the present design point gave:

.. list-table::
   :header-rows: 1

   * - Code
     - Ideal P_out, mW (bench / model)
     - C_in, pF
     - Ideal PAE
     - P_out with switches, mW
     - R_sw, Ohm
   * - 63
     - 54.72 / 54.71
     - 2.762 / 2.763
     - 85.13% / 85.14%
     - 28.85 / 28.84
     - 0.3087 / 0.3091
   * - 32
     - 14.12 / 14.12
     - 2.094 / 2.094
     - 66.10% / 66.11%
     - 7.468 / 7.466
     - 0.2998 / 0.3001
   * - 16
     - 3.530 / 3.529
     - 1.225 / 1.225
     - 45.46% / 45.46%
     - 1.870 / 1.870
     - 0.2952 / 0.2955

The same test reruns the bench with its time step halved, and no figure moved by more than
0.07% (first slice; the test holds this at every run).

SLICE_SECTION

Stretch rows
------------

The model reaches the pout row at tt (14.60 dBm against 13 dBm) but neither efficiency row
(13.8% against 45% at full code, 6.7% against 25% at code 32). Even with no gate drive at all
the array gives only 58.5% at full code, because the inductor alone takes R_ind / (R_L + R_ind
+ R_sw) = 22% of the series power and the C_in loss another 15%. The gate drive of 128 slices
at 2.56 fF/um and their trees then costs several times the output power. A larger inductor Q
or a larger loaded Q would help the efficiency rows, but the first is a stated value and the
second trades against the area and the LO load. A larger R_L would lower the series current,
and with it the skew, so that a smaller slice would do. It was not taken, because the unit
capacitor follows from C_array = 1 / (w Q_L R_L), so the array, its weights and the pitch
would all be redrawn, and P_out falls as 1 / R_L. These rows stay as they are and are
reported with the figures of the transistor-level block.

The figures above are the model's. The pending row brief:study:sizing stays open until the
hd3 bench recomputes P_out and the efficiency at transistor level over the corners.
