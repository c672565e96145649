Extraction with klayout-pex and Magic
=====================================

Sign-off extracts every cell with Magic for its own checks, and Magic writes one transistor
instance per finger: 5264 in the tapered scpa6. The block benches cost per transistor instance
(device evaluation is most of a block transient), so we extract the signed-off cells a second
time, merge the parallel fingers of each device into one instance with ``m`` equal to the finger
count, and hand the result to signoff with ``extracted = "..."``. In scpa6 that leaves 1375
transistor instances (855 with the first slice).

cap_array and mos_sampler are extracted with the 2.5D engine of klayout-pex. scpa6 was too, until
the tapered slice made that run take about 25 minutes on one core, which no longer fits CI's hour
beside the duty fault (The block on Magic's extraction, below). Since then scpa6 is extracted by
Magic, flat and with capacitance only, and goes through the same merging and renaming. ``make
characterize`` still builds klayout-pex's netlist of the block, so the two can be compared.

switch_slice, duty_tuner_n, duty_tuner_p and lo_tree stay on signoff's own extraction with wire
resistance (``parasitics = "rc"``), because their benches read edge times through the wiring and
the 2.5D engine in its capacitance-only mode gives no resistance. Their klayout-pex netlists are
built as well and are only compared below. Each table below says which extraction it used. The
comparisons with Magic and between the merged forms were made on the first slice (a 5/12 um
inverter after the NAND2) and were not repeated.

Running klayout-pex
-------------------

klayout-pex needs Python 3.12, so it lives in its own venv, apart from the project's venv.
``make kpex-venv`` builds it from ``requirements-kpex.txt``, which pins klayout-pex 0.6.12 and
everything it pulls in, and ``make kpex`` writes build/kpex/CELL.spice for every signed-off cell
but scpa6 (``make kpex-block`` adds it).
``make`` and ``make test`` run the extractions beside the other build steps and the tests, on as
many jobs as the machine has cores. For one cell:

.. code-block:: sh

   python -m alfscpaprims.kpex extract scpa6 --gds build/gds/scpa6.gds \
       --schematic build/netlist/scpa6.spice --work build/kpex/scpa6 -o build/kpex/scpa6.spice

``alfscpaprims.kpex`` does the following:

#. Flattens the cell and keeps only its own port labels, copied from the pin datatype to the text
   datatype, which is where the kit's LVS deck reads them. klayout-pex 0.6.12 extracts a
   hierarchical layout into a netlist whose wiring capacitors sit at the top level but name the
   inner nets of each subcell as inside the subcell, so the inner nets of all 128 switch slices of
   scpa6 became two nets (``$2`` and ``$3``). A flat layout has no such nets.
#. Runs ``kpex extract --pdk ihp-sg13g2 --2.5D --mode CC --blackbox true --halo 8``. With
   ``--blackbox true`` each MIM stays a cap_cmim device, so that the kit's model and its mismatch
   apply, and only the wiring around it is extracted. Without it the MIM of every unit comes out
   as a plain 45 fF capacitor.
#. Merges parallel fingers that share model, gate, bulk, the pair of drain and source nets, L and
   the finger width into one instance with the finger's own width and ``m`` fingers. A finger that
   is drawn the other way round has its drain and source areas and perimeters swapped first, and the
   instance carries the mean area and perimeter of its fingers, so that every junction sums to what
   was drawn. Fingers of unequal width stay apart.
#. Compares the result with the flattened schematic in KLayout's netlist comparer, with W and L
   within 1% and parallel devices combined, and fails if they differ. The comparison also gives
   every net and device its schematic name. An inner net n of instance x1 is called ``x1_n``, as in
   signoff's netlists, so that benches probe the same names on both extractions.
#. Writes one flat subcircuit with the schematic's name and port order, ``pre_layout=0`` on every
   transistor as in Magic's netlist, ``mm_ok=1`` on every cap_cmim, and one capacitor for each pair
   of nets.

A netlist that is cut short, holds an unknown device or a line that cannot be read, lacks a device
of the schematic, or joins two ports fails, and so does a missing tool or layout
(``tests/test_kpex.py``).

In CC mode the 2.5D engine extracts capacitance only: the overlap between layers and to the
substrate, the sidewall coupling between neighbours on one layer, and the fringe to the layers
above and below within a lateral halo. The gate over the channel is left to the transistor model.
Capacitance to the substrate goes to the net of the well under the shape (VDD in an n-well), and
elsewhere to VSS.

The halo
~~~~~~~~

klayout-pex's process stack for the kit sets the halo to 8 um. Its run time grows faster than the
area of the layout, because every edge looks at every shape within the halo on every layer, and on
scpa6 it took 46 minutes on one core, too long for CI. klayout-pex scales each fringe so that the
whole fringe still ends within the halo, so a smaller halo moves fringe towards nearer shapes rather
than dropping it. The runs below extracted the flat scpa6 on one core each, several at a time on
the 8-core machine, and the block bench (``benches/studies/block_netlists.py``, tt, KLU, one
thread) ran on each netlist:

.. list-table::
   :header-rows: 1

   * - Halo, um
     - kpex run, s
     - Wiring, fF
     - Fundamental, mV
     - Duty A / B at the probes, %
     - A-B phase, probes / LSB units, degrees
     - Supply current, mA
   * - 8
     - 2762
     - 2732
     - 374.10
     - 50.98 / 50.91
     - -0.52 / 12.36
     - 71.84
   * - 4
     - 1638
     - 2911
     - 373.49
     - 50.95 / 50.91
     - -0.83 / 12.03
     - 72.02
   * - 2
     - 912
     - 3182
     - 371.61
     - 50.94 / 50.89
     - -0.82 / 11.90
     - 72.23
   * - 1
     - 712
     - 3432
     - 371.64
     - 50.97 / 50.90
     - -0.95 / 12.03
     - 72.89

These runs were of the first slice. With the tapered slice the flat scpa6 holds about 60% more
shapes on Metal1, Metal2 and poly, and the run grew faster than that: 2723 s at 2 um (2520 s of
CPU) and 1925 s at 1 um (1909 s of CPU), both on one core while the machine ran other
simulations. The block bench at ss_hot on the two netlists (``benches/studies/block_netlists.py``,
KLU, one thread, code 63, tuner states 15 and 16) read:

.. list-table::
   :header-rows: 1

   * - Halo, um
     - Fundamental, mV
     - Duty A / B at the probes, %
     - A-B phase, probes / LSB units, degrees
     - Supply current, mA
     - Block bench, s per ns
   * - 2
     - 374.91
     - 47.10 / 47.26
     - -3.22 / 2.08
     - 140.99
     - 10.04
   * - 1
     - 374.71
     - 47.01 / 47.22
     - -2.85 / 2.25
     - 142.28
     - 10.56

For a while after the tapered slice ``make kpex`` ran at 1 um, because 2 um no longer left room
for signoff in CI's hour. Against 2 um that moved the block's fundamental by 0.2 mV, the skew of
the coded units by 0.17 degree and the probe phase by 0.37 degree. Before the tapered slice we
took 2 um, which brought the run to about a quarter of an hour. Against the process stack's 8 um
that moves the block's fundamental by 2.5 mV (0.7%), the A-B phase at the coded units by 0.46
degree and at the probes by 0.3 degree, and the duty cycles by at most 0.04 point. These moves are
of the size of the differences between Magic's extraction and klayout-pex's at one halo (1.4 mV and
0.95 degree at tt, below), but larger than a tenth of the margins that the time step was held to
(0.29 mV of fundamental), so the absolute fundamental of the block carries about 1% from the
extraction alone. The shorter halo finds more wiring capacitance, not less, because klayout-pex
puts the whole fringe onto the nearer shapes. The DNL and INL rows compare codes of one transient
on one netlist, where most of a change common to every unit cancels. The figures of
doc/sizing.rst for the tapered block on klayout-pex's netlist come from the 2 um netlist.

The 1 um halo turned out to blind the weights bench. At the 10.79 x 11.6 um pitch the unit plates
are 5.4 um apart, and cap_array's netlist at 1 um gave every unit exactly the same wiring, so the
bench read a worst bit error of 1.6e-10 LSB at tt, against 0.0098 LSB at 2 um and 0.0084 LSB at
8 um (``signoff sim signoff/scpa6.toml weights --corner tt --samples 0`` on each netlist). Since
the block is extracted by Magic, klayout-pex only extracts the small cells, and ``make kpex`` runs
at the process stack's 8 um: cap_array in 29 s, mos_sampler in 32 s, lo_tree in 67 s and the
others in under 20 s, each on one core beside the tests.

Merged fingers: m against ng
----------------------------

A device of n fingers can be written as one instance in two ways, and the kit's model does not
treat them alike. In the kit's PSP model card for sg13_lv_nmos (the ngspice model library of
SG13G2, ``sg13g2_lv_nmos_psp``) the outer gate fringe is ``cfrw = 2e-16 / ng``, and for
sg13_lv_pmos ``1e-16 / ng``. One instance with the finger count in ``ng`` therefore has the outer
fringe of one finger only, where n instances of one finger have it n times. With the finger count
in ``m`` each finger keeps its own width and ``ng = 1``, so the model sees exactly what it sees for
the fingers written apart.

``tests/test_kpex.py`` checks this on one NMOS of two 2.5 um fingers at L = 0.13 um, at zero bias
and 1 GHz. The two fingers written apart and the merged instance with ``m = 2`` both read
5.118 fF of gate capacitance, and the instance with ``ng = 2`` reads 4.122 fF. The hand value of
the difference is two sides of the gate times 2e-16 F/um times 2.5 um times (2 - 1) fingers,
1.0 fF, against 0.996 fF simulated.

On the block the ng form reads lower gate load on every stage. With the klayout-pex netlist at tt
(block bench, KLU, one thread, ``benches/studies/block_netlists.py``):

.. list-table::
   :header-rows: 1

   * - Netlist of scpa6
     - Instances
     - Fundamental, mV
     - Duty A / B at the probes, %
     - A-B phase at the probes, degrees
     - A-B phase at the LSB units, degrees
     - Supply current, mA
   * - Magic, one instance per finger
     - 2384
     - 373.02
     - 50.99 / 50.94
     - -0.35
     - 12.85
     - 73.08
   * - Magic, fingers merged with m
     - 855
     - 373.04
     - 50.99 / 50.94
     - -0.35
     - 12.84
     - 73.08
   * - klayout-pex, fingers merged with m (signed off)
     - 855
     - 371.61
     - 50.94 / 50.89
     - -0.82
     - 11.90
     - 72.23
   * - klayout-pex, fingers merged with ng
     - 855
     - 373.91
     - 50.77 / 50.76
     - -0.84
     - 10.90
     - 66.92

Merging with m moved no figure of Magic's netlist by more than 0.013 mV or 0.003 degrees. The
ng form reads 2.3 mV more fundamental, 1.0 degree less A-B phase at the coded units and 5.3 mA
less supply current than the m form of the same extraction, all from the smaller gate fringe. We
sign off on the m form, which agrees with the fingers simulated apart and with Magic's netlist.

Comparison with Magic
---------------------

The tables give the total capacitance of each net to every other net, VDD and VSS included, in
Magic's netlist (``signoff extract``) and in klayout-pex's (``make kpex``, halo 2 um, first slice), both from the
same GDS. In Magic's netlists with wire resistance the pieces of one net are summed first. They were
printed by, for example:

.. code-block:: sh

   python -m alfscpaprims.kpex compare build/extracted/scpa6.spice build/kpex/scpa6.spice \
       TOP PROBE_A PROBE_B LO_A LO_B tuned_a tuned_b xtree_a_trunk xtree_b_trunk lo_a0 lo_b0 'B[5]' VDD VSS

For cap_array, mos_sampler and scpa6, signoff's ``extract`` takes the klayout-pex netlist now, so
Magic's was taken from a copy of signoff/scpa6.toml without the ``extracted`` lines.

.. list-table:: scpa6
   :header-rows: 1

   * - Net
     - Magic, fF
     - klayout-pex, fF
     - Ratio
   * - TOP
     - 228.25
     - 340.09
     - 1.49
   * - PROBE_A
     - 6.93
     - 6.93
     - 1.00
   * - PROBE_B
     - 6.39
     - 6.13
     - 0.96
   * - LO_A
     - 2.32
     - 2.34
     - 1.01
   * - LO_B
     - 2.30
     - 2.34
     - 1.01
   * - tuned_a (tuner A to tree A)
     - 18.30
     - 17.18
     - 0.94
   * - tuned_b
     - 16.03
     - 15.25
     - 0.95
   * - xtree_a_trunk
     - 66.65
     - 52.27
     - 0.78
   * - xtree_b_trunk
     - 66.98
     - 52.33
     - 0.78
   * - lo_a0 (row 0 of tree A)
     - 41.04
     - 42.62
     - 1.04
   * - lo_b0
     - 42.67
     - 40.93
     - 0.96
   * - B[5] (enable of bit 5, 64 slices)
     - 378.30
     - 302.55
     - 0.80
   * - VDD
     - 1637.13
     - 1369.39
     - 0.84
   * - VSS
     - 1480.91
     - 1354.08
     - 0.91
   * - whole cell
     - 3544.43
     - 3181.79
     - 0.90

The LO path agrees within 6% from the pins to the row nets, except the tree trunks, where
klayout-pex finds 22% less, as it did in lo_tree alone. The largest difference is on TOP, where
klayout-pex finds 49% more: 1.44 fF from each bottom plate to TOP where Magic has 1.05 fF (0.8%
of a 43.8 fF unit more), and 79 and 46 fF to VSS and VDD where Magic has 63 and 17 fF. The unit
capacitance that the weights bench reads follows (below).

.. list-table:: the other cells
   :header-rows: 1

   * - Cell
     - Net
     - Magic, fF
     - klayout-pex, fF
     - Ratio
   * - lo_tree
     - IN / first / trunk
     - 2.84 / 30.48 / 66.62
     - 2.86 / 23.38 / 52.27
     - 1.00 / 0.77 / 0.78
   * -
     - LEAF0 / LEAF8 / LEAF56
     - 19.12 / 18.19 / 18.52
     - 17.97 / 17.38 / 17.35
     - 0.94 / 0.96 / 0.94
   * -
     - whole cell (109 transistors in Magic's, 22 merged)
     - 249.86
     - 218.62
     - 0.87
   * - duty_tuner_n
     - XC / XF / SC / SF / OUT
     - 2.16 / 2.65 / 2.40 / 3.86 / 2.87
     - 1.82 / 2.35 / 1.95 / 3.11 / 2.14
     - 0.84 / 0.88 / 0.81 / 0.80 / 0.75
   * -
     - whole cell (29 transistors, 21 merged)
     - 25.34
     - 20.63
     - 0.81
   * - switch_slice
     - LO / EN / drive / mid / OUT
     - 0.95 / 1.11 / 4.08 / 1.34 / 2.58
     - 1.09 / 1.28 / 3.29 / 0.91 / 1.78
     - 1.14 / 1.15 / 0.81 / 0.68 / 0.69
   * -
     - whole cell (14 transistors, 6 merged)
     - 8.86
     - 7.06
     - 0.80
   * - cap_array
     - TOP / A0 / PROBE_A / VSS
     - 204.49 / 2.97 / 2.84 / 179.29
     - 302.63 / 3.18 / 2.74 / 294.42
     - 1.48 / 1.07 / 0.97 / 1.64
   * -
     - whole cell (180 cap_cmim in both)
     - 380.74
     - 499.54
     - 1.31
   * - mos_sampler
     - G1 / D1 / G5 / D5 / SUB
     - 0.21 / 0.19 / 0.69 / 0.81 / 4.18
     - 0.19 / 0.15 / 0.64 / 0.55 / 3.63
     - 0.89 / 0.78 / 0.93 / 0.68 / 0.87
   * -
     - whole cell (14 transistors, 6 merged)
     - 9.56
     - 7.77
     - 0.81

On the transistor cells klayout-pex finds 13 to 20% less wiring than Magic, most of it on the nets
with many diffusion and gate edges. In cap_array it finds more on TOP and VSS, from the TopMetal1
rails and the TopMetal2 straps above the plates and the dummies. The weights bench reads a unit
of 45.21 fF on the klayout-pex netlist at tt and 44.83 fF on Magic's, and the worst bit error
0.018 LSB against 0.010 to 0.013 (limit 0.1).

The block on both netlists
--------------------------

The block bench (``benches/block.sp``: full code, tuners at states 15 and 16, the design point's
resonator, 10 ps maximum step) was run with ``signoff sim signoff/scpa6.toml block --corner CORNER
--samples 0``, once with the configuration before this change (Magic's netlist) and once after it
(klayout-pex). The run folder's cells.spice says ``scpa6, extracted by the project`` for the
second.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, Magic
     - tt, klayout-pex
     - ss_hot, Magic
     - ss_hot, klayout-pex
   * - fundamental across R_L, mV
     - 373.02
     - 371.61
     - 280.75
     - 280.82
   * - duty at PROBE_A / PROBE_B, %
     - 50.99 / 50.94
     - 50.94 / 50.89
     - 48.93 / 48.88
     - 48.89 / 48.80
   * - A-B phase at the probes less 60, degrees
     - -0.35
     - -0.82
     - -1.82
     - -2.51
   * - A-B phase at the LSB units less 60, degrees
     - 12.85
     - 11.90
     - 19.29
     - 17.47
   * - supply current, mean / peak, mA
     - 73.08 / 139.87
     - 72.23 / 140.70
     - 57.56 / 102.03
     - 57.03 / 101.66
   * - HD3 at the load, dBc
     - -34.8
     - -35.6
     - -33.4
     - -34.3

The fundamental agrees within 0.4% and the probes' duty cycles within 0.1 point. The A-B phase at
the coded units, the load-current skew of case 3.1, reads 1 degree less at tt and 1.8 less at
ss_hot on the klayout-pex netlist, and the probes' A-B phase 0.5 to 0.7 degree further from zero.
Both follow from the smaller trunk and slice capacitance that klayout-pex finds.

The block on Magic's extraction
-------------------------------

With the tapered slice the flat scpa6 holds about 60% more edges on poly, Metal1 and Metal2, and
klayout-pex's 2.5D engine took 25 to 28 minutes on it at a 1 um halo, on one core (the engine has
no threads). A profile of one run spent 373 s in the sidewall and fringe pass of poly, 646 s in
Metal1, 297 s in Metal2, 164 s in Metal3 (the LO lines over the slices), 101 s in Metal5 and under
50 s in each other layer, plus 184 s of overlap, so the time follows the number of edge and
neighbour pairs in the dense slices under the MIM. A 0.5 um halo took 24.4 minutes, and cutting
the Metal1 supply rails at every slice boundary (a timing experiment on a copy of the layout) did
not make it faster. CI starts signoff only once the block's netlist exists, and the duty fault
then takes about 47 minutes, so this run no longer fits the hour (doc/budget.rst, The block on
Magic's extraction).

``make magic`` therefore extracts scpa6 with Magic, with the kit's Magic setup (the
ihp-sg13g2.magicrc under $PDK_ROOT), the same tool and tech file as signoff's own extraction:

.. code-block:: sh

   python -m alfscpaprims.magic scpa6 --gds build/gds/scpa6.gds \
       --schematic build/netlist/scpa6.spice --work build/magic/scpa6 -o build/magic/scpa6.spice

``alfscpaprims.magic`` flattens the block as for klayout-pex, extracts it with coupling capacitance
and no resistance, writes every capacitor (``ext2spice cthresh 0``, where the kit's setup drops
those under 2 fF), and passes the netlist through the same merging, comparison with the schematic
and renaming as klayout-pex's. It takes 44 s on one core. Of the 5264 transistor instances of
Magic's netlist, 1375 remain after merging, as in klayout-pex's, with the same names. The merged
netlist of switch_slice keeps Magic's total width per device type and every capacitor
(``tests/test_magic.py``). A floating net's capacitor, which Magic marks with a ``$ **FLOATING``
comment, is read like any other.

The two extractors model sidewall coupling differently. klayout-pex 0.6.12 refuses to run Magic
before 8.3.679 as its own engine, because older Magic counts each sidewall edge against the full
coefficient of the tech file, and the installed Magic is 8.3.629. Two Metal1 lines of 100 x 0.2 um,
0.2 um apart, drawn alone and extracted with the commands of ``alfscpaprims.magic``, read 19.16 fF
between them, which is the full coefficient, 28.735 aF/um x L / (s - 0.05 um). signoff's checks
use the same Magic. The net-by-net comparison above, of the first block, shows where the two
extractions part.

The tapered block on both netlists (``benches/studies/block_codes.py`` at codes 63 and 32, tuner
states 19/18 at tt and 30/30 at ss_hot, 10 ps step), klayout-pex at a 2 um halo:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, klayout-pex
     - tt, Magic
     - ss_hot, klayout-pex
     - ss_hot, Magic
   * - fundamental at code 63 / 32, mV
     - 449.10 / 229.14
     - 452.83 / 231.62
     - 375.88 / 193.16
     - 379.75 / 195.85
   * - INL at code 32 implied by the two, LSB
     - 0.144
     - 0.224
     - 0.375
     - 0.491
   * - skew of the LSB units / of an MSB pair at code 63, degrees
     - 1.03 / 1.13
     - 1.00 / 1.23
     - 2.33 / 2.28
     - 2.43 / 2.74
   * - A-B phase at the probes less 60, degrees
     - -1.76
     - -1.73
     - -3.04
     - -3.13
   * - supply current at code 63, mA
     - 167.0
     - 168.3
     - 141.2
     - 142.1

Magic's netlist reads 0.8 to 1.0% more fundamental and up to 0.1 LSB more INL at code 32. The
skew stays within 0.5 degree of klayout-pex's, far inside the 6.5 degrees that the slice was sized
for.

Simulation cost
---------------

The cost of the block bench on each netlist is in doc/budget.rst (The klayout-pex netlist of the
block). On one thread at tt the klayout-pex netlist ran at 4.8 s per ns with KLU and 5.9 without,
against 13.9 and 17.1 on Magic's netlist, four runs at a time. KLU left every printed figure
unchanged on both, so benches/block.sp now sets ``.options klu``.
