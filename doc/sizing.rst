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

Slice against the load-current skew
-----------------------------------

The resonator's series current flows through the output inverter of every enabled slice, and
at the edges of the two halves it has opposite signs (design review case 3.1). It speeds both
edges of one half and slows both of the other, so the two halves' bottom plates sit further
apart than 60 degrees. The skew grows with the code, which bends the AM-AM curve. With an
end-point fit the skew alone puts the INL at code 32 near 32 (cos(30 + d32/2) / cos(30 +
d63/2) - 1) LSB, where d63 and d32 are the skews at codes 63 and 32. The slice is therefore
sized so that the skew of the coded units at full code stays at most 6.5 degrees at every
corner in the extracted block, which keeps its share of the INL near 0.6 LSB.

``benches/studies/slice_sizes.py`` runs the row of ``benches/studies/row_timestep.sp`` (16
slices into their share of the resonator, ideal LO 60 degrees apart with 100 ps ramps, 5 ps
step) with schematic slices, fingers merged with m and a fixed wire load on each inner node.
It compares two ways of adding drive: scaling the NAND2 and the inverter together, and a taper
inside the slice that keeps the NAND2 and the first inverter and adds two inverters behind
them. The taper keeps the polarity (NAND2 and three inverters, so OUT = LO AND EN and a
disabled unit sits on VSS). The run ``python benches/studies/slice_sizes.py /tmp/slice_sizes
--jobs 3`` gave (skew of the bottom plates beyond 60 degrees, fundamental at the row's R_L, LO
charge per slice from the ideal LO sources, and the row's efficiency counting the LO sources'
power):

.. list-table::
   :header-rows: 1

   * - Slice (NAND2, then inverters, NMOS/PMOS um)
     - Skew tt / ss_hot / ff_cold, degrees
     - Fundamental at tt, mV
     - LO charge per slice at tt, fC
     - Supply at tt, mA
     - Efficiency at tt
   * - first: 5/6, 5/12
     - 15.65 / 24.18 / 8.03
     - 369.9
     - 26.9
     - 7.17
     - 22.1%
   * - both x3: 15/18, 15/36
     - 4.93 / 9.13 / 2.41
     - 456.1
     - 81.0
     - 14.40
     - 15.7%
   * - both x3.5: 17.5/21, 17.5/42
     - 4.21 / 7.87 / 2.07
     - 462.7
     - 94.5
     - 16.07
     - 14.4%
   * - taper to 15/36: 5/6, 5/12, 10/24, 15/36
     - 4.50 / 8.72 / 2.13
     - 459.1
     - 26.7
     - 20.64
     - 12.9%
   * - taper to 17.5/42
     - 4.12 / 7.89 / 1.99
     - 464.4
     - 26.7
     - 21.89
     - 12.5%
   * - taper to 20/48 (chosen)
     - 3.82 / 7.22 / 1.82
     - 468.6
     - 26.8
     - 23.14
     - 12.0%

The skew follows the output stage's drive in both forms, and a taper to the same output stage
gives the same skew as scaling both gates. Scaling both gates multiplies the LO charge, and with
it the load on both trees, by the scale, so the tree's row, trunk and first stages would have
to grow as much again to keep the 100 ps edge rule. The taper keeps the LO charge per slice and
the tree as they were, and spends the same power inside the slice instead, which is why its
row efficiency looks lower here (the tree's own drive is not in the row). We chose the taper to
20/48 um because the block reads 0.72 to 0.82 times the row's skew at ss_hot, which puts
7.22 degrees at 5.2 to 5.9 in the block, and the taper to 17.5/42 um left less than half a
degree of margin at the upper end.

The chosen slice was then drawn (NMOS fingers of 2.5 um and PMOS fingers of 6 um, 10.79 x 11.6
um of pitch) and extracted by Magic with wire resistance. On the same row (``python
benches/studies/row_timestep.py FOLDER --corner CORNER`` with that extraction) it read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - skew beyond 60 degrees, degrees
     - 3.36
     - 6.75
     - 1.61
   * - fundamental at the row's R_L, mV
     - 467.2
     - 391.9
     - 513.3
   * - HD3 at R_L, dBc
     - -46.2
     - -41.1
     - -52.0
   * - duty of half A / half B, %
     - 51.30 / 51.46
     - 51.53 / 51.86
     - 50.69 / 50.75
   * - OUT edges, rise / fall, ps
     - 22.8 / 21.4
     - 35.9 / 33.6
     - 17.0 / 15.5
   * - supply current, mA
     - 18.14
     - 15.25
     - 20.67

The first slice read 13.4, 23.5 and 7.1 degrees on the extracted row. The extracted taper reads
a little better than its schematic because its wiring is lighter than the study's fixed wire
load.

The block with the tapered slice
--------------------------------

The block bench ran on the klayout-pex netlist of scpa6 (halo 2 um) at codes 63 and 32, with
both tuners at the states that the duty bench chose at each corner (``python
benches/studies/block_codes.py FOLDER --states tt=19/18,ss_hot=30/30,ff_cold=23/23``, which
runs ``signoff sim signoff/scpa6.toml block --corner CORNER --samples 0 --at code=CODE``). The
skew is the A-B phase of two enabled units' bottom plates less 60 degrees: the LSB pair at code
63, and a point-symmetric MSB pair next to the centre at both codes, because the LSB units are
off at code 32. The INL is that of an end-point fit through zero at code 0 and the full-code
fundamental (``alfscpaprims.measure.block.implied_inl``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - skew at code 63, LSB / MSB pair, degrees
     - 1.03 / 1.13
     - 2.33 / 2.28
     - 0.51 / 0.56
   * - skew at code 32, MSB pair, degrees
     - 0.30
     - 0.07
     - 0.11
   * - fundamental at code 63 / 32, mV
     - 449.10 / 229.14
     - 375.88 / 193.16
     - 508.83 / 259.57
   * - INL at code 32 implied by the two, LSB
     - 0.144
     - 0.375
     - 0.138
   * - duty at PROBE_A / PROBE_B, code 63, %
     - 50.59 / 50.44
     - 51.21 / 51.15
     - 50.50 / 50.52
   * - A-B phase at the probes less 60, code 63, degrees
     - -1.76
     - -3.04
     - -0.94
   * - supply current at code 63 / 32, mA
     - 167.0 / 91.7
     - 141.2 / 79.4
     - 191.9 / 104.1
   * - efficiency at code 63 / 32 (block bench), %
     - 12.6 / 6.0
     - 11.6 / 5.4
     - 12.8 / 6.1

The first block, with the first slice, read skews of 11.9 and 17.5 degrees at tt and ss_hot on
the same klayout-pex flow, and INL of 1.56, 2.53 and 0.71 LSB at tt, ss_hot and ff_cold from the
same script with the deck's states (first-slice runs of ``block_codes.py``). Its fundamental at
tt was 371.6 mV on the klayout-pex netlist and 373.0 mV on Magic's, against 449.1 mV now, so
the switch buys 1.6 dB of output power (14.0 dBm at tt). It costs supply current: 167 mA at
full code against 72 mA, because every enabled slice now toggles 119 um of inverter gate instead
of 17 um, and the block bench's efficiency falls from 19.9% to 12.6% at tt.

The signed-off block
~~~~~~~~~~~~~~~~~~~~

The table above is of the klayout-pex netlist and the tree before it was redrawn with fewer
fingers. The block as signed off, on Magic's netlist with merged fingers (doc/extraction.rst) and
with the redrawn tree, ran the same script with the states that the duty bench chose for the
redrawn tree (``--states tt=20/18,ss_hot=30/30,ff_cold=22/22``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - skew at code 63, LSB / MSB pair, degrees
     - 1.10 / 1.34
     - 2.53 / 2.85
     - 0.84 / 1.01
   * - skew at code 32, MSB pair, degrees
     - 0.38
     - 0.41
     - 0.46
   * - fundamental at code 63 / 32, mV
     - 452.81 / 231.61
     - 379.74 / 195.84
     - 509.96 / 260.02
   * - INL at code 32 implied by the two, LSB
     - 0.224
     - 0.490
     - 0.123
   * - duty at PROBE_A / PROBE_B, code 63, %
     - 50.49 / 50.31
     - 51.01 / 50.90
     - 50.37 / 50.27
   * - A-B phase at the probes less 60, code 63, degrees
     - -1.65
     - -3.03
     - -0.73
   * - supply current at code 63 / 32, mA
     - 168.7 / 92.5
     - 142.4 / 80.0
     - 193.6 / 105.2

Against the klayout-pex netlist, Magic's reads about 0.8% more fundamental at both codes, and its
INL at code 32 is 0.08 to 0.12 LSB higher, still inside 0.6 LSB. Against Magic's netlist with the
tree before it (doc/extraction.rst, The block on Magic's extraction, where tt ran at states 19/18),
the redrawn tree moved the fundamental by at most 0.02 mV, the skews by at most 0.11 degree and
the probes' duty by at most 0.27 point.

The skew in the block is the load-current skew of the row less the A-B phase that the paths
themselves leave at the probes. The probes carry no series current, and they sit 1 to 3 degrees
short of 60 with the tuners at the duty bench's states, which is the difference between the
duty bench's two probe slices and the block's. The bottom plates therefore read about 2.8
degrees (tt) and 5.3 degrees (ss_hot) further apart than the probes, close to the extracted
row's 3.4 and 6.8 degrees. Both stay inside the 6.5 degrees at every corner run, and the INL
at code 32 inside 0.6 LSB, so the sizing target is met. With the deck's states (15 and 16) at
every corner the block read skews of 0.63, 2.08 and 0.74 degrees and INL of 0.136, 0.381 and
0.161 LSB at tt, ss_hot and ff_cold. sf and fs were not run, and neither was the block over
mismatch, which the amam bench will do.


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
