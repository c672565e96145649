SCPA6, the assembled block
==========================

The cell ``scpa6`` holds the whole of release 1: cap_array with a switch slice under each of its
128 units, the LO tree of half A and its copy turned by 180 degrees for half B, the matched pair
of duty_tuner_n, the code enables, the supply grid and the decoupling. ``alfscpaprims.scpa6.layout``
draws it from the cells that sign-off also judges on their own, and signoff judges it whole (drc,
lvs with pins and device sizes, pex). Its benches simulate Magic's capacitance extraction of the
block, with each device's fingers merged into one instance (doc/extraction.rst). Figures further
down name the netlist they came from.

Floorplan
---------

.. figure:: scpa6_floorplan.png

   The layout of scpa6 as built by ``make layout``, drawn from build/gds/scpa6.gds by
   ``python -m alfscpaprims.scpa6.floorplan`` (Activ, poly, Metal1 to Metal4 and NWell). The MIM and
   the top metals are left out so that the slices show.

The array of 18 x 10 unit cells (the core and its dummy ring) fills the middle. Each core unit
cell carries its slice under the MIM, and the slice's OUT joins the unit's bottom-plate landing
on Metal2. Tree A's buffer column stands left of the array and tree B's, turned, right of it.
Their Metal3 tracks run over the slices, those of tree A above each row's LO line and those of
tree B below it. The tuner pair sits below the array inside its own p+ ring. Tuner A's output
rises between the tuners, runs left under the array and up to tree A's input, while tuner B's runs
right and up to tree B's input. Both routes are 0.4 um of Metal4 and about 185 um long, because the
pair's position is solved for equal lengths (``layout.tuner_placement``). The LO inputs come up
from the bottom edge to the tuners by routes of the same shape, and the tuners' code bits run
straight down to their pins.

Each buffer column holds 88 transistors as Magic extracts them, one per finger, where it held
149, because the duty bench's run time follows that count. The stages stand in one stack with
upright fingers. The receiver is at the bottom and takes IN on its upper gate strap, and the
predriver stands on it. Above them the trunk stands where its drains cross the height of the
row tree's root, with the first and input stages on top, so that the LO comes down from stage
to stage and only the predriver's output climbs past them on Metal3. NMOS fingers run to 20 um,
but PMOS fingers stop at 12.6 um, because the kit's PMOS model drives less per um on longer
fingers (12% less at 18 um at ss_hot). The 20 um fingers get a gate bar at each end, joined by a
Metal1 riser in the N-P gap, and so does the receiver, whose upper strap takes IN. Each row inverter lies on its side in its row, 2 x 10.5 um of NMOS
under 4 x 11.375 um of PMOS, with its gate fed from the lanes at one end and its output taken to
the row's feed from the drain bar nearest the ring. Sources and drains leave every device on
Metal2 bars 1 um apart across the fingers.

The block measures 275.3 x 139.3 um with its pins, 38359 um2 (figure ``scpa6.area_um2`` of the
sign-off run), inside the 40000 um2 of the stretch row. With the first slice and the 7.6 x 8.6 um
pitch it measured 211.8 x 109.3 um (23161 um2), and with the tapered slice and the first finger
plan of the tree 273.8 x 139.3 um (38153 um2).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
   * - LO_A, LO_B
     - input
     - Metal2, bottom edge, left of each tuner
   * - B[5:0]
     - input
     - Metal2, bottom edge, under the left dummy column
   * - DCA[3:0], DFA[6:0], DCB[3:0], DFB[6:0]
     - input
     - Metal2, bottom edge, under each tuner
   * - TOP
     - output
     - TopMetal2 bar along the top of the array
   * - PROBE_A, PROBE_B
     - output
     - Metal2, on the landing of each probe unit (core column 0, row 0 and column 15, row 7)
   * - VDD, VSS
     - supply
     - Metal3, the four collectors under the bottom and top dummy rows, along their length

Enables
-------

Under each core row lies a band of six Metal3 tracks, one per code bit, between the landings of
the row below and tree B's lowest track. A Metal2 riser 0.97 um inside each slice's left edge drops
from the slice's EN to its bit's track. The tracks start at six Metal4 buses in the left dummy
column, which run down past the array's guard ring and turn to Metal2 for the pins. The buses
stand 0.62 um apart, wider than the tracks, because Magic merges via cuts at the minimum space
into one contact and would join neighbouring bits where a track meets its bus. The probe slices
take EN from their own VDD rail through a Metal1 tie in the gap left of the slice.

Supply grid
-----------

Each slice has a Metal1 VSS rail along its bottom and a Metal1 VDD rail near its top, 0.6 um tall.
In scpa6 Metal1 jumpers join them across the gaps between slices, so that each core row has one VSS and
one VDD rail along the whole array. A Metal2 strap 1.4 um wide runs up every column boundary,
VDD on even boundaries and VSS on odd ones, and drops onto its own rail in every row through
three Via1 cuts. The straps end on four Metal3 collectors, 3 um wide, a VSS and a VDD one under
each of the bottom and top dummy rows, which pick up every strap of their net with 21 Via2 cuts.
The VSS straps also land on the array's guard ring. The pins VDD and VSS cover the four
collectors along their whole length, so the grid expects the supply to be fed along them from
above. A collector is 5.8 Ohm from end to end at ss_hot, and a feed at one point would read
several times the drops below.

Peak current
~~~~~~~~~~~~

The supply bench (``benches/supply.sp``) runs the extracted switch_slice at full code: one slice
of half A and one of half B drive their units onto a common TOP that carries the design's
resonator scaled from 126 units to 2, so that both carry their share of the series current, and
a third drives a probe unit. The design case has all 128 slices switching on one edge, the coded
ones at the worse half's figure, as if the peaks of both halves lined up. The runs
``signoff sim signoff/scpa6.toml supply --corner tt,ss_hot --samples 0`` with the tapered slice gave
(the first slice, 5/12 um, read 193.7 and 123.1 mA for all 128 slices at tt and ss_hot):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - peak from VDD, slice of half A / half B / probe, mA
     - 3.244 / 3.957 / 4.350
     - 1.775 / 2.357 / 2.646
   * - all 128 slices on one edge, peak from VDD / into VSS, mA
     - 507.2 / 507.7
     - 302.3 / 307.4
   * - all 128 slices on one edge, charge from VDD / into VSS, pC
     - 33.84 / 33.72
     - 27.79 / 28.77

The edge charge of a coded slice includes the series current that flows during its edge, which
is small at half A's edge and large at half B's, so a half-B slice reads four times the charge of
a half-A slice. The trees and tuners draw from the same collectors and are not included.

IR drop
~~~~~~~

``alfscpaprims.supply`` solves the grid as a resistor network: the rails cut at every strap and
inverter source, the straps at every rail and collector, the collectors at every strap, with each
slice's peak current split over its inverter's sources. The resistances are the kit's worst case
at ss_hot, the maximum sheet resistance and minimum line width of the process specification
(section 2.13) carried from 27 C to 125 C with its temperature coefficient, and 20 Ohm per via cut
(section 2.14). ``python -m alfscpaprims.supply`` on the ss_hot run of the supply bench gave:

.. list-table::
   :header-rows: 1

   * - Supply enters at
     - VDD worst, mV
     - VSS worst, mV
     - PROBE_B slice, VDD / VSS, mV
   * - all four collectors (the pins)
     - 105.1 (column 8, row 3)
     - 119.7 (column 15, row 4)
     - 54.9 / 86.6
   * - the bottom collectors only
     - 272.9 (column 10, row 7)
     - 284.1 (column 15, row 7)
     - 262.7 / 284.1

The tapered slice draws about 2.5 times the first slice's peak, and the grid, which was sized for
the first slice, now drops 105 mV on VDD and 120 mV on VSS at the peak with all four collectors fed
(36.6 and 43.1 mV with the first slice). That is about a tenth of the supply at ss_hot and is left
open: wider straps or a second strap per column would be the next step. Two thirds of the drop is
in the Metal2 straps, and the Via2 and Via1 arrays add most of the rest. These are static drops at the peak. The decoupling and the
wells soften them over an edge.

With the first slice, the model was compared with Magic's extraction with wire resistance at one point, the rails of the
PROBE_B slice (column 15, row 7), with the same currents at the same sources and the collectors held
at 0 V. Magic uses the kit's typical sheet values at 27 C (Metal1 110 mOhm/sq, Metal2 and Metal3 88,
9 Ohm per via cut), so the model was run with the same values (``Grid(temperature=27,
sheet="typical")``):

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted, Ohm / mV
     - Model, Ohm / mV
   * - VDD rail
     - 2.086 / 10.50
     - 2.109 / 10.40
   * - VSS rail
     - 3.056 / 15.04
     - 3.222 / 15.69

They agree within 1% on VDD and 5% on VSS. The extracted VSS is a little lower, because every VSS
strap also lands on the array's guard ring, which the model leaves out. At the transistors' own
source terminals the extraction reads 4.81 and 6.05 Ohm, more than twice as much, because the
source reaches the rail through its contacts and a Metal1 strip that only the slice's own current
uses (0.9 and 1.3 mV at 27 C). The comparison read the extraction ``flat.res.ext`` of
``signoff extract`` with ``parasitics = "rc"`` set on the scpa6 cell, with ``python -m
alfscpaprims.supply RUN.LOG --res-ext flat.res.ext --net VDD=label35x --net VSS=label0x`` (Magic
named the two nets after their labels' numbers). That extraction was made before the decap
fields below were added, while the pins still sat at the left end of the bottom collectors. The
rails, straps and collectors are drawn as they are now, except that the bottom VDD collector now
runs on to the right-hand decap field.

Decoupling
~~~~~~~~~~

Every unit of the bottom and top dummy rows has an NMOS decap under it (W = 12 um, L = 1.2 um,
4 fingers, gate on VDD), and three fields of the same device fill the free corners of the block
left of, between and right of the tuners: 75 decaps in all. An AC run of one decap in the supply
bench reads 182.6 fF at tt and 172.0 fF at ss_hot, so the block holds 13.7 pF at tt and 12.9 pF at
ss_hot between VDD and VSS.

That is far from enough to carry an edge alone. The design case's charge per edge on the decaps
alone would pull VDD down by 2.2 V at ss_hot (more than the supply, so the edge charge cannot come
from the decaps at all), and a droop of 5% would need about 515 pF at ss_hot. The block
therefore relies on decoupling outside it, on the supply network and the package, for the edge
charge, and the figure above states how far the inside falls short.

First run at full code
----------------------

This section is the first block, with the first slice (a 5/12 um inverter after the NAND2).
doc/sizing.rst (The block with the tapered slice) gives the block as it is now. The block bench (``benches/block.sp``) drives the extracted scpa6 at full code (B = 63) with both
tuners at the states that the duty bench chose at tt (A 15, B 16), LO_A and LO_B at 2.4 GHz with
30 ps ramps and 60 degrees apart, and the series resonator of the design point from TOP to VSS as
the bench-only load (R_L 4 Ohm, L 0.796 nH, R_ind 1.200 Ohm, from ``alfscpaprims.sizing``).
``alfscpaprims.measure.block`` waits six periods after the first probe edge and takes every figure
over the next eight whole LO cycles. The fundamental is the exact Fourier integral of the voltage
across R_L. The run ``signoff sim signoff/scpa6.toml block --corner tt --samples 0`` on Magic's
capacitance-only extraction, before the block was handed over on its klayout-pex netlist (10 ps
maximum step), gave the first column below. doc/extraction.rst gives the same bench on both
netlists at tt and ss_hot. The second comes from a run by hand
of the same deck with a 2.5 ps step on an earlier extraction, made before the decap fields were
added, which read 371.6 mV at 10 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 10 ps
     - tt, 2.5 ps, earlier extraction
   * - fundamental across R_L (block.fundamental_mv), mV
     - 373.0
     - 373.5
   * - output power (block.pout_dbm), dBm
     - 12.40
     - 12.42
   * - duty at PROBE_A / PROBE_B, %
     - 50.99 / 50.94
     - 51.10 / 51.00
   * - A-B phase at the probes less 60 degrees, degrees
     - -0.35
     - -0.29
   * - duty at the LSB units' bottom plates, A / B, %
     - 50.22 / 51.09
     - 50.30 / 51.09
   * - A-B phase at the LSB units' bottom plates less 60 degrees, degrees
     - 12.8
     - 12.8
   * - supply current from VDD, mean / peak, mA
     - 73.1 / 139.9
     - 72.9 / 140.4
   * - HD3 at the load, dBc (for information)
     - -34.8
     - -34.4

The model of ``alfscpaprims.sizing`` puts 411.2 mV across R_L at full code (13.25 dBm), so the
block reaches 90.7% of it at 10 ps and 90.8% at 2.5 ps, 0.8 dB less. Most of the difference
is the A-B phase at the coded units' bottom plates. The probes sit at 60 degrees after tuning,
but the coded units of half B carry the series current on their edges and those of half A do not,
so their bottom plates sit 12.8 degrees further apart (design review, case 3.1). The sum of two
square waves at 72.8 degrees instead of 60 has a fundamental cos(36.4) / cos(30) = 0.930 of the
nominal one, 7.1% less. The remaining 2.4% is the finite edges of the bottom plates and the
slices' resistance beyond the model's R_sw. ``tests/test_block.py`` holds the report of the 10 ps
run (``tests/cases/block_tt.txt``) to between 85% and 95% of the model, which catches a factor of
two either way.

The probes read about 51.0% rather than the duty bench's 50.0% at the same states. The duty bench
leaves out the other slices' edges on the shared supply, the swing of TOP and the block's own
wiring, and this run does not separate them. The duty rows stay on the duty bench, which the
specification names, and the hd3 bench will retune on the block itself.
