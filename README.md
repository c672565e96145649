# alfscpaprims

alfscpaprims is a Python library of klayout.db layout primitives for switched-capacitor power
amplifiers (SCPA) on IHP SG13G2, using only the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos
and the MIM capacitor cap_cmim. Release 1 is SCPA6, a 6-bit array that drives a
series-resonant load at 2.4 GHz. Two LO waveforms 60 degrees apart drive the two halves of one
capacitor array, so that the second and third harmonics cancel at the shared top plate, and
each waveform passes through its own 40-state duty-cycle tuner.

## The design

The capacitor array (cell `cap_array`) holds 126 coded units on the common top plate TOP and
two probe units, on a 16 x 8 grid in a common-centroid map. Half A and half B alternate in a
checkerboard, every bit of both halves together has its centroid on the array centre, and
bits 2 to 4 also have it there for each half alone. A full ring of dummy units surrounds the
core, with both plates on VSS, and a p+ guard ring on VSS surrounds the whole array.

| Quantity | Value |
|---|---|
| unit capacitor | cap_cmim, 5.35 x 5.35 um, 43.79 fF from the kit's model card |
| capacitance on TOP | 126 units, 5.518 pF nominal |
| unit cell pitch | 10.79 x 11.6 um |
| positions | 16 x 8 core, 18 x 10 with the dummy ring |

Each unit's TopMetal1 plate runs up into its row's TopMetal1 rail, and every rail is joined
by TopMetal2 straps on the column boundaries to the TOP pin at the top edge. Each bottom plate
(Metal5) lands through a via stack on a Metal2 pad, its pin, where the unit's switch slice
will connect. The probe units are drawn exactly as the coded ones, but their rail pieces
belong to the VSS ring, so their top plates add nothing to TOP.

### Ports of cap_array

| Port | Description |
|---|---|
| TOP | common top plate, TopMetal2 at the top edge |
| A0, A1[1:0], ..., A5[31:0] | bottom plates of half A, 2^k units for bit k, Metal2 |
| PROBE_A | bottom plate of half A's probe unit, Metal2 |
| B0, B1[1:0], ..., B5[31:0], PROBE_B | the same for half B |
| VSS | guard ring, dummies and probe top plates, Metal1 |

### Figures

signoff simulates cap_array on its klayout-pex netlist (doc/extraction.rst).
`signoff sim signoff/scpa6.toml weights --corner tt` measures the worst bit weight error at
0.018 LSB of one half (limit 0.1) and the unit capacitance to TOP as 45.21 fF, of which about
1.4 fF is the wiring of the plate, rail and landing. On Magic's extraction the same bench read
0.010 to 0.013 LSB over the five corners and a unit of 44.83 fF. The array covers 12493 um2 with
its guard ring (lvs figure cap_array.area_um2). doc/budget.rst gives the run times.

## The switch slice

Each unit capacitor is driven by its own switch slice (cell `switch_slice`), the PA unit of
the thesis: a NAND2 gates the LO with the unit's enable, and a taper of three inverters drives
the bottom plate between VSS and VDD. The output stage is sized against the skew that the
resonator's series current puts between the two halves (doc/sizing.rst), and the taper keeps
the NAND2, and with it the LO load on the tree, small. A disabled slice holds its bottom plate
at VSS. The slice is 10.1 x 11.5 um and fits under one unit of cap_array.

| Device | Size, L = 0.13 um |
|---|---|
| NAND2 NMOS, LO and EN in series | 5 um each (2 fingers) |
| NAND2 PMOS, LO and EN in parallel | 6 um each (2 fingers) |
| first inverter, NMOS / PMOS | 5 / 12 um (2 fingers each) |
| second inverter, NMOS / PMOS | 10 / 24 um (4 fingers each) |
| output inverter, NMOS / PMOS | 20 / 48 um (8 fingers each, of 2.5 and 6 um) |

| Port | Description |
|---|---|
| LO | LO input, Metal1 at the left edge |
| EN | unit enable, Metal1 at the left edge |
| OUT | bottom-plate drive, Metal2 |
| VDD, VSS | supply rails, Metal1 at the top and bottom edges, with the well and substrate ties |

`make characterize` runs the slice bench on the extracted slice at every corner. At tt the
pull-down and pull-up read 39.9 and 46.8 Ohm and the bottom-plate edges 25 and 24 ps; at ss_hot
the slowest edge in the slice is 84.3 ps, inside the 100 ps that the LO path allows.
doc/characterisation.rst has every corner. The slice is extracted with wire resistance
(parasitics = "rc").

The design point (R_L = 4 Ohm, loaded Q 3, inductor Q 10, C_array 5.53 pF) comes from
`alfscpaprims.sizing`, which holds the thesis equations and the loss model and is checked
against an ideal-switch ngspice bench. doc/sizing.rst gives the choice and its figures.

The cell `mos_sampler` holds one of each kind of drawn MOS (one finger at the smallest
contacted width, four fingers, and two wide long fingers, NMOS and PMOS), each with its own
pins, so that sign-off checks the device generator on its own in DRC and LVS. Its schematic
is tests/cases/mos_sampler.spice.

## The LO paths

Each half of the array is driven by its own LO path: a 40-state duty tuner, the LO tree of its
half, and the switch slices. Both paths use the NMOS-based tuner `duty_tuner_n`, so both tuners
move the same edge and the corners move both paths alike. The path from an LO pin to a probe has
fourteen inversions (two current-starved stages with their restoring inverters, six tree
inverters, the slice's NAND2 and its three inverters), so the probe follows its LO pin in
polarity. The tuner
moves the probe's rising edge, and the duty cycle at the probe rises with the state k.

### Duty tuners

A tuner is a coarse current-starved inverter (a baseline and 4 thermometer devices) and a fine
one (a baseline and 7), each followed by a restoring inverter (thesis sections 3.2.1, 3.2.2 and
4.3.2). The starving devices are sized by eq. 3.16 in `alfscpaprims.tuner`, with L = 0.45 um and
a unit width of 0.65 um. State k = 8c + f turns on c coarse and f fine devices, and
`alfscpaprims.encoder` gives both columns of Table 8.1 (the PMOS column is the inverse; the
printed PMOS fine entry of state 2 disagrees with its own compound code, and the compound code
is used).

| Stage | Devices |
|---|---|
| coarse | baseline and steps 5 : 1 : 1.5 : 2.5 : 5 units, series NMOS 4 um, pull-up PMOS 5 um |
| first restoring inverter | 3 / 5.5 um |
| fine | baseline and steps 17 : 1 : 1.13 : 1.28 : 1.46 : 1.68 : 1.96 : 2.32 units, series NMOS 4 um, pull-up PMOS 5 um |
| output inverter | 5 / 12 um |

The offset that puts state 20 near 50% at tt is set on the starved side (the starving widths and
the restoring inverters' pull-ups on the tuned edge), and the pull-ups on the untuned edge are
not weakened for it. `duty_tuner_p` comes from the same generator with the supplies swapped
and the tuned devices 2.5 times wider. It is characterised only (bench duty_p).

| Port | Description |
|---|---|
| IN | LO input |
| DC0 .. DC3 | coarse thermometer bits, a device is on when its bit is high (low in duty_tuner_p) |
| DF0 .. DF6 | fine thermometer bits |
| OUT | to the root of the LO tree |
| VDD, VSS | supplies; VSS is also the cell's guard ring |

### LO tree

`lo_tree` drives the 64 slices of half A. Its six inverters (a receiver of 5/12 and a
predriver of 10/24 um that take the tuner's output, input 15/36, first 40/94.5, trunk 80/189
and one row inverter of 21/45.5 um per core row) sit in a column left of the array, outside
its guard ring. Inside the array only Metal3 tracks with Metal2 risers run over
the slices: in each row a one-dimensional H-tree from the row inverter to that row's 8 slices
of half A, with every leaf at the same wire length within the row. The trunk reaches the 8 row
inverters by wires of equal length. Half B uses the same cell turned by 180 degrees
(`lo_tree.b_placement()`), which lands each leaf on a half-B slice and its first leaf on B's
probe. Even rows have one unit pitch (10.79 um) of Metal3 more than odd rows.

| Port | Description |
|---|---|
| IN | from the tuner |
| LEAF0, LEAF8, ..., LEAF56 | the LO net of rows 0 to 7; the leaves of a row are one net, and LEAF0 is the probe's row |
| VDD, VSS | supplies; VSS is also the guard ring |

### Duty bench

benches/duty.sp simulates the matched pair of extracted tuners, both extracted trees and, per
path, one extracted switch_slice with its unit capacitor at the probe's leaf. The other 63
leaves' LO input charge (17.1 fF each at tt) sits at the row ports. LO_A and LO_B are 2.4 GHz
ideal square waves of 50% duty with 30 ps ramps, 60 degrees apart. Both tuners step through the
40 states, 4 LO periods each, and `alfscpaprims.measure.duty` takes each state's duty over two
whole probe periods, one period after the measured latency. It prints duty.error_pct,
duty.step_ratio and duty.phase_error_deg (the rows duty_trim, tuner_step and phase) with both
paths' curves.

At the five corners without mismatch the best duty error reads 0.015 to 0.079 points (limit
0.5) and the largest step 1.07 to 1.49 mean fine steps (limit 2). Over 20 mismatch samples at
tt the tuned phase error reads 0.49 degrees mean and 1.64 sigma, so -4.4 to +5.4 degrees for
the mean minus and plus 3 sigma (limit 12). doc/characterisation.rst has every figure and the
runs that made them, and doc/budget.rst the bench's run time.

## The block scpa6

The cell `scpa6` is release 1, drawn by `alfscpaprims.scpa6.layout` from the cells above. Each of
the 16 x 8 unit cells of cap_array holds its own switch slice under its MIM, the probe units
included. Tree A sits left of the array and its copy turned by 180 degrees right of it, so that
every leaf lands on exactly one slice of its half. The two duty_tuner_n sit side by side below
the array, in the same orientation and one guard ring, and their outputs reach the two trees by
Metal4 routes of the same length (about 185 um). The LO inputs reach the tuners by routes of the same
shape. A p+ guard ring on VSS surrounds the block, which covers 38359 um2 with its pins.

At full code at tt, with the tuners at the duty bench's states (20 and 18), the block puts
452.8 mV of fundamental across the 4 Ohm load (14.1 dBm) on its signed-off netlist (Magic's
extraction with merged fingers), 94% of what `alfscpaprims.sizing` predicts
(`python benches/studies/block_codes.py FOLDER --states tt=20/18`, doc/sizing.rst). The skew of
the coded units at full code is at most 2.5 degrees and the INL at code 32 implied by codes 63 and
32 at most 0.49 LSB at tt and ss_hot. doc/scpa6.rst has the floorplan and the supply figures with
the runs that made them, and doc/budget.rst the block's simulation cost.

| Port | Direction | Description |
|---|---|---|
| LO_A, LO_B | input | LO of half A, and of half B 60 degrees later: each a 2.4 GHz square wave of 50% duty with edges of about 30 ps (the duty bench's sources); Metal2 at the bottom edge |
| B[5:0] | input | amplitude code, static; the 2^k units of bit k of each half follow B[k] |
| DCA[3:0], DFA[6:0] | input | coarse and fine thermometer code of tuner A (a device is on when its bit is high) |
| DCB[3:0], DFB[6:0] | input | the same for tuner B |
| TOP | output | common top plate, TopMetal2 at the top edge of the array |
| PROBE_A, PROBE_B | output | bottom plate of each probe unit, Metal2 at its landing |
| VDD, VSS | supply | the four Metal3 collectors under the bottom and top dummy rows |

The tuners only narrow the pulse, from its state-39 width to its state-0 width, and at the
corners an end of that range lies close to 50% (Characterisation, Duty tuner pair, gives the room
at each corner), so the LO must arrive at 50% duty. An LO driven through the kit's sg13g2_buf_4
fails the duty row at ss_hot.

The code enables run on Metal3, one track per bit in the band under each core row, and come in on
Metal4 buses in the left dummy column, so that Metal4 stays free over the slices. The supply grid
joins the slices' Metal1 rails across the column gaps and picks them up with a Metal2 strap on
every column boundary (VDD and VSS alternately), which ends on the collectors. Each unit of the
bottom and top dummy rows has an NMOS decoupling capacitor under it, and three fields of the same
device fill the free corners beside the tuners.

Inside scpa6 the bottom-plate nets keep the names of the cap_array pins, so B0 and B5[26] are
plates of half B, while B[0] and B[5] are code inputs.

The schematic `xschem/scpa6.sch` and its symbol are written by `alfscpaprims.scpa6.schematic`
(`make schematics`) from the unit map and the design table, and a test holds the committed files to
the generator.

## Layout

| Path | Contents |
|---|---|
| alfscpaprims/tech.py | layer numbers and the kit's rule values the primitives use |
| alfscpaprims/devices.py | multi-finger MOS, substrate and well ties, cap_cmim unit, via arrays and via stacks |
| alfscpaprims/guard_ring.py | closed p+ substrate ring |
| alfscpaprims/centroid.py | the common-centroid unit map |
| alfscpaprims/capacitor_array.py | the cell cap_array |
| alfscpaprims/switch_slice.py | the cell switch_slice |
| alfscpaprims/sampler.py | the cell mos_sampler |
| alfscpaprims/tuner.py | the cells duty_tuner_n and duty_tuner_p, eq. 3.16 |
| alfscpaprims/lo_tree.py | the cell lo_tree |
| alfscpaprims/encoder.py | tuner state to the codes of Table 8.1 |
| alfscpaprims/tuning.py | the step model of eq. 3.15 |
| alfscpaprims/kpex.py | the extraction with klayout-pex and the merging of fingers |
| alfscpaprims/magic.py | the block's extraction with Magic, fingers merged |
| alfscpaprims/sizing.py | the thesis equations and the loss model |
| alfscpaprims/lef.py | LEF abstracts from the drawn layout |
| alfscpaprims/checks.py | the project's own layout rule check (dummy ring, guard ring) |
| alfscpaprims/measure/ | post-processing of bench output |
| alfscpaprims/design.py | the design point of SCPA6, read by every cell and the assembly |
| alfscpaprims/scpa6/layout.py | the cell scpa6 |
| alfscpaprims/scpa6/schematic.py | the xschem schematic and symbol of scpa6 |
| alfscpaprims/scpa6/floorplan.py | the floorplan picture of doc/scpa6.rst |
| alfscpaprims/supply.py | the supply grid's IR drop |
| xschem/ | schematics and symbols |
| benches/ | ngspice benches |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| doc/ | sizing, characterisation, design review findings, run times |

The decks that signoff's DRC runs have no rule for the space beside a wide line. The kit's own
rule tables for it (M1.e and Mn.e) check each metal against its own wide part, which in KLayout
0.30.8 flags no such pair. The rule asks
for 0.22 um beside a Metal1 line wider than 0.3 um and 0.24 um beside a Metal2 to Metal5 line
wider than 0.39 um, wherever the two run side by side for more than 1 um. The generators keep
these spaces themselves. The LO tree's stacked gate straps (0.31 um) stand M1.e apart, and the
block's 0.6 um Metal2 supply straps keep Mn.e from the column-boundary straps, the decap taps and
the dummy plates' straps. The tests of lo_tree and scpa6 hold these two places, and no check in
CI looks for the rule anywhere else.

## Building and signing off

The project needs the tool `signoff`, which judges what the project builds: the kit's DRC,
LVS and extraction, the specification rows over corners and mismatch, the committed views and
the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. While parts of
SCPA6 are not built yet, the run ends `SIGNOFF OPEN` and prints the rows of signoff/pending.

It also needs, on PATH, KLayout, Magic, netgen, ngspice and xschem, the IHP SG13G2 kit under
$PDK_ROOT (default /opt/pdk), python3 with venv, Python 3.12 (KPEX_BASE_PYTHON, by default
pyenv's 3.12.1) and make. The Makefile sets up its own venv with klayout, numpy and pytest, in
$HOME/.venvs/alfscpaprims, and one for klayout-pex in $HOME/.venvs/kpex. Every package is served
by PyPI here, so no package is replaced.

Build every layout, netlist and LEF, and sign off the block:

    make

Run the tests and then the sign-off:

    make test

`make layout` builds without signing off, `make check-layout` runs the project's own
layout rule check on cap_array and scpa6, and `make characterize` runs the characterisation
benches outside CI. Layouts, netlists and sign-off results go to build/.
`make kpex` extracts cap_array, mos_sampler and the other cells but scpa6 again with
klayout-pex, in its own Python 3.12 venv (`make kpex-venv`, from requirements-kpex.txt), and
merges each device's fingers into one instance. `make magic` extracts scpa6 with Magic,
capacitance only, and merges its fingers the same way, because klayout-pex takes about 25 minutes
on the block (`make kpex-block` still builds that netlist, and `make characterize` uses it for
comparison). signoff simulates cap_array and mos_sampler on the klayout-pex netlists, scpa6 on the
merged Magic netlist, and the other cells on its own extraction with Magic, with wire resistance
(doc/extraction.rst). Each figure here names the extraction it came from. `make` and `make test`
run the extractions beside the other build steps and the tests.
