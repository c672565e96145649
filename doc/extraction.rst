Second extraction with klayout-pex
==================================

Sign-off extracts every cell with Magic (``signoff extract signoff/scpa6.toml CELL`` writes
build/extracted/CELL.spice), and the benches simulate that netlist. As a cross-check we also
extract switch_slice, duty_tuner_n and lo_tree with the 2.5D engine of klayout-pex and compare
the two extractions net by net. The second reason is simulation time. Magic writes one
transistor per finger (244 in lo_tree), while the klayout-pex netlist below has one transistor
per schematic device with its finger count in ``ng``.

Running klayout-pex
-------------------

klayout-pex needs Python 3.12, so it lives in its own venv outside the repository, apart from
the project's venv:

.. code-block:: sh

   /root/.pyenv/versions/3.12.1/bin/python -m venv $HOME/.venvs/kpex
   $HOME/.venvs/kpex/bin/python -m pip install uv
   $HOME/.venvs/kpex/bin/uv pip install --python $HOME/.venvs/kpex/bin/python klayout-pex==0.6.12

This installs klayout-pex 0.6.12 with the KLayout 0.30.12 Python module. The LVS step runs the
``klayout`` binary on PATH (0.30.8 here). klayout-pex brings its own IHP SG13G2 support, a copy
of the kit's KLayout LVS deck adapted for extraction (``klayout_pex/pdk/ihp-sg13g2``) and a
process stack with the layer thicknesses and capacitance coefficients
(``klayout_pex_protobuf/ihp-sg13g2_tech.pb.json``). It does not read the kit's KLayout
technology under $PDK_ROOT.

``alfscpaprims.kpex`` wraps one run:

.. code-block:: sh

   python -m alfscpaprims.kpex extract lo_tree --gds build/gds/lo_tree.gds \
       --schematic build/netlist/lo_tree.spice --work build/kpex/lo_tree -o build/kpex/lo_tree.spice

It does the following:

#. Copies every port label from the pin datatype (8/2, 10/2) to the text datatype (8/25,
   10/25). The LVS deck reads labels only from datatype 25, and without the copy every net
   comes out unnamed.
#. Runs ``kpex extract --pdk ihp-sg13g2 --2.5D --mode CC`` against the schematic.
#. Merges parallel fingers of equal width and length into one transistor with the sum of w,
   ad, as, pd and ps and the finger count in ng. klayout-pex itself keeps one transistor per
   finger (it runs the LVS deck with device combining off), so its own LVS step reports a
   mismatch that we ignore.
#. Compares the merged netlist with the schematic in KLayout's netlist comparer (W and L within
   1%) and fails if they differ. The comparison gives the schematic names of the inner nets
   (``first``, ``trunk``) and of the transistors.
#. Writes a flat subcircuit with the schematic's name and port order, the kit's
   sg13_lv_nmos and sg13_lv_pmos with ``pre_layout=0`` as in Magic's netlist, and one
   capacitor for each pair of nets.

In CC mode the 2.5D engine extracts capacitance only. It includes the area capacitance between
overlapping layers and to the substrate, the sidewall coupling between neighbours on one layer,
and the fringe to the layers above and below within an 8 um halo. The gate over the channel is
left to the transistor model. Capacitance to the substrate goes to the net of the well under
the shape (VDD in an n-well), and elsewhere to VSS. Wire resistance is not extracted, which is the same as
Magic's default capacitance-only extraction; lo_tree is now signed off with ``"rc"``. switch_slice and duty_tuner_n are signed off with
``"rc"``, and for them only the capacitance is compared here. A run takes 15 s for
switch_slice, 21 s for duty_tuner_n and 47 s for lo_tree on one core.

Comparison with Magic
---------------------

The figures in this section and the two below were made on the cells as they were drawn before
lo_tree got its fourth inverter and wider fingers and before the tuner took its present sizes
(lo_tree then had 244 transistors in Magic's netlist, now 109). They have not been rerun on the
cells as now drawn; ``make kpex`` rebuilds the netlists, and the comparison is by hand.

The table gives the total capacitance of each net to every other net, including VDD and VSS.
In Magic's netlists with resistance, the pieces of one net (``sf__a_3108_256t3``) are summed
first. Both netlists were extracted from the same GDS, and the tables were printed by:

.. code-block:: sh

   python -m alfscpaprims.kpex compare build/extracted/lo_tree.spice build/kpex/lo_tree.spice \
       IN first trunk LEAF0 LEAF8 LEAF16 LEAF24 LEAF32 LEAF40 LEAF48 LEAF56
   python -m alfscpaprims.kpex compare build/extracted/duty_tuner_n.spice build/kpex/duty_tuner_n.spice \
       XC XF SC SF OUT
   python -m alfscpaprims.kpex compare build/extracted/switch_slice.spice build/kpex/switch_slice.spice \
       LO EN drive mid OUT

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors, Magic
     - Transistors, klayout-pex
     - Fingers, both
   * - lo_tree
     - 244
     - 20
     - 244
   * - duty_tuner_n
     - 37
     - 21
     - 37
   * - switch_slice
     - 14
     - 6
     - 14

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Magic (fF)
     - klayout-pex (fF)
     - Ratio
   * - lo_tree
     - IN
     - 3.15
     - 2.86
     - 0.91
   * -
     - first
     - 18.06
     - 14.26
     - 0.79
   * -
     - trunk
     - 50.70
     - 41.77
     - 0.82
   * -
     - LEAF0
     - 17.43
     - 16.00
     - 0.92
   * -
     - LEAF8
     - 16.52
     - 15.59
     - 0.94
   * -
     - LEAF16
     - 17.07
     - 16.13
     - 0.95
   * -
     - LEAF24
     - 16.51
     - 15.59
     - 0.94
   * -
     - LEAF32
     - 17.06
     - 16.13
     - 0.95
   * -
     - LEAF40
     - 16.52
     - 15.59
     - 0.94
   * -
     - LEAF48
     - 17.07
     - 16.13
     - 0.95
   * -
     - LEAF56
     - 16.88
     - 15.45
     - 0.92
   * -
     - whole cell
     - 205.93
     - 186.15
     - 0.90
   * - duty_tuner_n
     - XC
     - 2.21
     - 1.73
     - 0.78
   * -
     - XF
     - 2.55
     - 1.99
     - 0.78
   * -
     - SC
     - 2.81
     - 2.04
     - 0.73
   * -
     - SF
     - 4.10
     - 3.04
     - 0.74
   * -
     - OUT
     - 2.61
     - 1.81
     - 0.69
   * -
     - whole cell
     - 26.40
     - 19.85
     - 0.75
   * - switch_slice
     - LO
     - 0.95
     - 1.00
     - 1.04
   * -
     - EN
     - 1.10
     - 1.18
     - 1.07
   * -
     - drive
     - 4.23
     - 3.21
     - 0.76
   * -
     - mid
     - 1.34
     - 0.86
     - 0.65
   * -
     - OUT
     - 2.50
     - 1.66
     - 0.66
   * -
     - whole cell
     - 8.95
     - 6.82
     - 0.76

klayout-pex finds 5 to 35% less than Magic on every net except the slice inputs. Most of the
gap is in the capacitance to VDD and VSS. On trunk, for example, Magic has 21.8 fF to VDD and
19.5 fF to VSS where klayout-pex has 15.2 and 15.8 fF. Its coupling from trunk to first is 8%
lower, and to each leaf it is about 30% higher. The leaves of lo_tree, which carry most of its wiring, agree
within 8%.

Handing the netlist to sign-off
-------------------------------

A scratch configuration listing only lo_tree with ``extracted = "<klayout-pex netlist>"``
was run with ``signoff run CONFIG --only lvs,pex``. signoff accepted it:

.. code-block:: text

   PASS  pex          1 of 1 items passed, 1 s
           pass lo_tree: 186.1 fF and 0 resistors of wiring in build/signoff/dev_kpex/netlists/lo_tree.spice
           note: wire resistance is extracted only where parasitics = "rc"
   PASS  lvs          1 of 1 items passed, 1 s
           pass lo_tree: 20 devices and 11 ports match

Its 186.1 fF is 90% of Magic's 205.9 fF for the same cell.

Simulation time and delay
-------------------------

lo_tree alone was simulated with each netlist. IN is driven by a 2.4 GHz square wave with
30 ps ramps, every LEAF port is loaded with 137 fF to VSS, and the run is ``.tran 1p 10n 0 5p``
with ``.lib cornerMOSlv.lib mos_tt`` at VDD = 1.2 V. The kit's .spiceinit is copied next to
the deck with ``set num_threads=1`` added. The delay is taken at 0.6 V on the 20th edge of IN
(about 8 ns), so IN rising gives the LEAF falling edge.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Transistors
     - Analysis time (s per ns)
     - IN to LEAF0, fall / rise (ps)
     - IN to LEAF8, fall / rise (ps)
   * - Magic
     - 244
     - 1.66
     - 110.95 / 109.70
     - 110.76 / 109.53
   * - klayout-pex
     - 20
     - 0.10
     - 90.39 / 88.89
     - 90.31 / 88.81
   * - klayout-pex, one transistor per finger
     - 244
     - 1.59
     - 109.55 / 108.27
     - 109.46 / 108.18
   * - Magic, fingers merged
     - 20
     - 0.10
     - 91.80 / 90.33
     - 91.62 / 90.17

The klayout-pex netlist simulates 16 times faster, but its delay is about 20 ps shorter
than Magic's. The extraction is not the cause. With the same finger treatment the two extractions
agree within 1.5 ps (rows one and three, and rows two and four). The kit's model treats one
transistor with ng fingers differently from ng transistors of one finger. Its outer fringe
capacitance is divided by the finger count (``cfrw = '2e-16 / ng'`` in
sg13g2_moslv_parm.lib), so a small-signal run at 1 GHz and zero bias gives 9.4 fF of gate
capacitance for one nmos of w=14u, ng=10 and 14.4 fF for ten of w=1.4u, ng=1. For reference,
the schematic netlist (ng fingers, no wiring, ``pre_layout`` at its default of 1) gives
112.8 ps.

Note that the 20 ps is a property of how the netlist is written, not of the layout. Before the
merged netlist replaces Magic's in the benches, we need to decide which form the kit's model
is meant for. The analysis times above were taken on a shared machine and vary by about 25%
between runs.
