"""The cell scpa6: cap_array over its 128 switch slices, the two LO trees, the tuner pair, the
code enables, the supply grid and the decoupling.

The origin is the lower-left corner of core unit (0, 0), as in cap_array and lo_tree. Every unit
cell holds its slice under its MIM, tree A and its turned copy feed the slices of both halves,
and the tuner pair sits below the array in its own ring, with routes of equal length from the
tuners to the two trees. Code enables run on Metal3 in the band under each core row and come in
on Metal4 buses in the left dummy column. The supply grid is described in design.py.
"""

from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from .. import centroid, lo_tree, tech
from ..capacitor_array import ArrayGeometry, draw_cap_array, landing_centre
from ..devices import CUTS, Mos, box, draw_mos, pin, via_array, via_stack
from ..guard_ring import substrate_ring
from ..switch_slice import default_geometry as slice_geometry, draw_switch_slice
from ..tech import RULES, snap, um
from ..tuner import draw_tuner
from .. import design

PX, PY = design.PITCH_X, design.PITCH_Y
COLUMNS, ROWS = design.COLUMNS, design.ROWS
CUT = RULES["Vn.a"]
CAP = snap(CUT / 2 + RULES["Vn.c1"])
SIDE = snap(CUT / 2 + RULES["Vn.c"])
WIRE = RULES["Mn.a"]

# supply collectors in a dummy row, from the row's bottom
VSS_BAND = (0.1, 3.1)
VDD_BAND = (3.35, 6.3)

# tuner pair, routes and pins, below the array's guard ring
ROUTE_W = 0.4
CHANNEL_Y = snap(-PY - 2.4)
BUS_VIA_Y = snap(-PY - 1.5)
TUNER_RING = 0.6
TUNER_CLEAR = 0.6
PAIR_TOP = snap(-PY - 3.4)
BLOCK_RING = 0.6
BLOCK_CLEAR = 1.0
PIN_H = 0.4
BUS_PITCH = 0.62


@dataclass(frozen=True)
class Tuners:
    x_a: float
    x_b: float
    y: float
    width: float
    height: float
    route_a_x: float
    route_b_x: float


def _cut(cell, layout, via, x, y):
    box(cell, layout, via, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def _pad(cell, layout, metal, x, y):
    box(cell, layout, metal, x - CAP, y - SIDE, x + CAP, y + SIDE)


def _vpad(cell, layout, metal, x, y):
    """Metal around a cut on a vertical wire: capped above and below."""
    box(cell, layout, metal, x - SIDE, y - CAP, x + SIDE, y + CAP)


def _strip(cell, layout, metal, x1, y1, x2, y2, half=WIRE / 2):
    """A straight wire between two centre points."""
    if x1 != x2 and y1 != y2:
        raise ValueError("a wire runs straight")
    box(cell, layout, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def _via_fill(cell, layout, via, x1, y1, x2, y2):
    """An array of cuts of one via level inside a box that both metals already cover."""
    size_rule, space_rule, enclosure_rule, array_rule = CUTS[via]
    via_array(cell, layout, via, x1, y1, x2, y2, RULES[size_rule], RULES[space_rule], RULES[enclosure_rule],
              RULES[array_rule] if array_rule else None)


@lru_cache(maxsize=1)
def slice_pins():
    """{name: (x1, y1, x2, y2)} of the drawn switch slice's pin boxes, slice-local um."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw_switch_slice(layout)
    found = {}
    for metal in ("Metal1", "Metal2"):
        index = tech.layer(layout, metal + ".pin")
        shapes = list(cell.shapes(index).each())
        for text in (shape for shape in shapes if shape.is_text()):
            point = db.Point(text.text.x, text.text.y)
            boxes = [shape.box for shape in shapes if shape.is_box() and shape.box.contains(point)]
            if len(boxes) != 1 or text.text_string in found:
                raise RuntimeError(f"the switch slice's pin {text.text_string} is not one box")
            pin_box = boxes[0].to_dtype(tech.DBU)
            found[text.text_string] = (pin_box.left, pin_box.bottom, pin_box.right, pin_box.top)
    return found


@lru_cache(maxsize=1)
def tree_input():
    """Left end and height of the LO tree's IN pin, in the tree's own um."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = lo_tree.draw_lo_tree(layout)
    index = tech.layer(layout, "Metal2.pin")
    shapes = list(cell.shapes(index).each())
    texts = [shape.text for shape in shapes if shape.is_text() and shape.text_string == "IN"]
    if len(texts) != 1:
        raise RuntimeError(f"the LO tree has {len(texts)} IN labels")
    point = db.Point(texts[0].x, texts[0].y)
    boxes = [shape.box.to_dtype(tech.DBU) for shape in shapes if shape.is_box() and shape.box.contains(point)]
    if len(boxes) != 1:
        raise RuntimeError("no single Metal2 pin box lies under the tree's IN label")
    return snap(boxes[0].left), snap(boxes[0].center().y)


def slice_rails():
    """y extents of the slice's VSS and VDD rails, slice-local."""
    pins = slice_pins()
    return (pins["VSS"][1], pins["VSS"][3]), (pins["VDD"][1], pins["VDD"][3])


def slice_en_y():
    _, bottom, _, top = slice_pins()["EN"]
    return snap((bottom + top) / 2)


def boundary_strap(k):
    """x extent of the Metal2 strap on column boundary k."""
    x = k * PX
    return snap(x + design.STRAP_RIGHT - design.STRAP_W), snap(x + design.STRAP_RIGHT)


def enable_track_y(row, bit):
    """Centre of bit's enable track in the band under core row `row`."""
    geometry = ArrayGeometry()
    landing_top = geometry.landing[3]
    first = snap(landing_top + RULES["Mn.e"] + WIRE / 2 - PY)
    return snap(row * PY + first + bit * design.ENABLE_PITCH)


def enable_bus_x(bit):
    """Metal4 bus of bit in the left dummy column.

    The buses are wider apart than the tracks, because Magic merges via cuts that stand at the
    minimum space into one contact, which would join neighbouring bits where a track meets its
    bus."""
    return snap(design.SLICE_X - 0.2 - (design.BITS - 1 - bit) * BUS_PITCH)


def free_bands():
    """Slots in a column, from its left boundary, where a Metal2 wire 0.6 um wide can cross the
    bottom dummy row: clear of the boundary straps, the dummy plates' straps and the decaps' gate
    taps."""
    # the wire is wider than 0.39 um and runs for microns beside the straps, so Mn.e applies
    keep = RULES["Mn.e"] + 0.3
    tap_x = decap_geometry()[4][0]
    landing = ArrayGeometry().landing
    plate = snap((landing[0] + landing[2]) / 2)
    blocked = sorted([
        (boundary_strap(0)[0], boundary_strap(0)[1]),
        (snap(tap_x - 0.15), snap(tap_x + 0.15)),
        (snap(plate - 0.3), snap(plate + 0.3)),
        (boundary_strap(1)[0], boundary_strap(1)[1]),
    ])
    bands = []
    for (_, low), (high, _) in zip(blocked, blocked[1:]):
        start, stop = snap(low + keep), snap(high - keep)
        if stop >= start:
            bands.append((start, stop))
    return tuple(bands)


def free_x(x):
    """The nearest x to x where a Metal2 wire 0.6 um wide can cross the bottom dummy row."""
    bands = free_bands()
    best = None
    for column in range(-1, COLUMNS + 1):
        for low, high in bands:
            candidate = min(max(x, column * PX + low), column * PX + high)
            if best is None or abs(candidate - x) < abs(best - x):
                best = candidate
    return snap(best)


def slice_origin(column, row):
    return snap(column * PX + design.SLICE_X), snap(row * PY + design.SLICE_Y)


# Decoupling

def decap_geometry():
    """The decap's device, its Activ corner, its gate bar (bottom, top) and its Via2 tap (x, y)."""
    mos = Mos("nmos", snap(design.DECAP_W / design.DECAP_FINGERS), design.DECAP_L, design.DECAP_FINGERS)
    x0 = snap((PX - mos.span) / 2)
    y0 = 0.5
    bottom = snap(y0 + mos.width + RULES["Gat.c"] + 0.05)
    bar = (bottom, snap(bottom + 0.3))
    tap = (snap(x0 + mos.column_x(1)), snap((bar[0] + bar[1]) / 2 + 0.85))
    return mos, x0, y0, bar, tap


def draw_decap(layout, name="scpa6_decap"):
    """One NMOS decap for a dummy-row unit cell, drawn for the bottom row (ring below).

    The gate bar sits at mid-height, so that the copy mirrored for the top row lands its gate
    tap on the same VDD collector."""
    cell = layout.create_cell(name)
    mos, x0, y0, bar, (tap_x, via_y) = decap_geometry()
    shapes = draw_mos(cell, layout, mos, x0, y0, gate_ends=(snap(y0 - RULES["Gat.c"]), bar[1]))

    # gates joined by a poly bar with contacts, Metal1 on it
    box(cell, layout, "GatPoly", shapes.gates[0][0], bar[0], shapes.gates[-1][1], bar[1])
    middle = snap((bar[0] + bar[1]) / 2)
    size = RULES["Cnt.a"]
    for left, right in shapes.gates:
        centre = snap((left + right) / 2)
        box(cell, layout, "Cont", centre - size / 2, middle - size / 2, centre + size / 2, middle + size / 2)
    gate_metal = (shapes.gates[0][0], snap(middle - size / 2 - RULES["M1.c1"]), shapes.gates[-1][1],
                  snap(middle + size / 2 + RULES["M1.c1"]))
    box(cell, layout, "Metal1", *gate_metal)

    # gate tap up to the VDD collector, left of the column centre where the dummy strap runs
    tap_y = snap(via_y - 0.4)
    box(cell, layout, "Metal1", tap_x - 0.15, gate_metal[1], tap_x + 0.15, tap_y + CAP)
    _cut(cell, layout, "Via1", tap_x, tap_y)
    box(cell, layout, "Metal2", tap_x - 0.15, tap_y - CAP, tap_x + 0.15, tap_y + 0.4 + CAP)
    _cut(cell, layout, "Via2", tap_x, via_y)

    # drains and sources down to a VSS bar that reaches the array's guard ring
    low = -0.35
    for index, strip in shapes.strips.items():
        box(cell, layout, "Metal1", strip[0], low, strip[2], strip[3])
    box(cell, layout, "Metal1", shapes.activ[0], low, shapes.activ[2], 0.2)
    return cell


DECAP_BAR = (-0.35, 0.2)


def draw_fill(layout, decap, name="scpa6_decap_fill"):
    """The decap for the free corners: its VSS bar across the whole pitch with a post up the left
    edge to the next row's bar, and a VDD strip on Metal3 across the pitch over its gate tap, so
    that a field of these joins up by abutment."""
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(decap.cell_index(), db.Trans()))
    _, _, _, _, (_, tap_y) = decap_geometry()
    box(cell, layout, "Metal1", 0.0, DECAP_BAR[0], PX, DECAP_BAR[1])
    box(cell, layout, "Metal1", 0.0, DECAP_BAR[0], 0.3, design.DECAP_PITCH_Y + DECAP_BAR[0])
    box(cell, layout, "Metal3", 0.0, snap(tap_y - 0.3), PX, snap(tap_y + 0.3))
    return cell


# The cell

def tuner_placement(tree_in_a, tree_in_b, tuner_box, gap):
    """x of tuner A and the route x so that both tuner-to-tree routes have the same length.

    Route A leaves tuner A's OUT, rises to the channel, runs left past tree A's column and rises
    to its IN; route B leaves tuner B's OUT, runs right past tree B's column and rises to its IN."""
    width = tuner_box.width()
    x_a_out = width + 1.1
    x_b_out = 2 * width + gap + 1.1
    x_av = snap(tree_in_a[0] - 1.8)
    x_bv = snap(tree_in_b[0] + 1.8)
    pad_a = snap(tree_in_a[0] - 0.9)
    pad_b = snap(tree_in_b[0] + 0.9)
    # L_A = (yA - y_out) + (X + x_a_out - x_av) + (pad_a - x_av)
    # L_B = (x_bv - X - x_b_out) + (yB - y_out) + (x_bv - pad_b)
    x = (x_bv - x_b_out + tree_in_b[1] + x_bv - pad_b - tree_in_a[1] - x_a_out + x_av - pad_a + x_av) / 2
    return snap(x), x_av, x_bv, pad_a, pad_b


def draw_scpa6(layout, name="scpa6"):
    top = layout.create_cell(name)
    geometry = ArrayGeometry()
    sites = centroid.build_map(design.BITS, COLUMNS, ROWS)

    array = draw_cap_array(layout, sites=sites)
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    slice_cell = draw_switch_slice(layout)
    tree = lo_tree.draw_lo_tree(layout, sites=sites)
    top.insert(db.CellInstArray(tree.cell_index(), db.Trans()))
    b_trans = lo_tree.b_placement(sites)
    top.insert(db.DCellInstArray(tree.cell_index(), b_trans))

    _slices(top, layout, slice_cell, sites, geometry)
    _enables(top, layout, sites)
    _grid(top, layout, geometry)
    _decaps(top, layout, geometry)
    tuners = _tuners(top, layout, b_trans)
    _fill_decaps(top, layout, tuners)
    _tree_supplies(top, layout, b_trans)
    _block_ring(top, layout, tuners)
    _array_pins(top, layout, sites, geometry)
    return top


def _slices(top, layout, slice_cell, sites, geometry):
    """Every slice under its unit, OUT joined to its landing, probes enabled from VDD."""
    for (column, row), site in sites.items():
        x, y = slice_origin(column, row)
        top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(um(x), um(y))))

        # OUT bar over to the landing pad on Metal2
        landing = geometry.landing
        slice_out = slice_pins()["OUT"]
        out = (x + slice_out[0], y + slice_out[1], x + slice_out[2], y + slice_out[3])
        x0 = column * PX
        y0 = row * PY
        if not (y0 + landing[1] <= out[1] and out[3] <= y0 + landing[3]):
            raise AssertionError("the slice's OUT bar is not level with its landing")
        box(top, layout, "Metal2", snap(x0 + landing[2] - 0.4), out[1], snap(out[0] + 0.3), out[3])

        if site.bit == centroid.PROBE:
            x1, y1, x2, y2 = slice_geometry().enable_tie()
            box(top, layout, "Metal1", x + x1, y + y1, x + x2, y + y2)


def _enables(top, layout, sites):
    """Per core row, a Metal3 track for each bit in the band under it, a riser to every enable
    of that bit, and a Via3 onto the bit's Metal4 bus."""
    bus_low = BUS_VIA_Y
    bus_high = enable_track_y(ROWS - 1, design.BITS - 1)
    for bit in range(design.BITS):
        x = enable_bus_x(bit)
        box(top, layout, "Metal4", x - WIRE / 2, bus_low - CAP, x + WIRE / 2, bus_high + CAP)

    for row in range(ROWS):
        for bit in range(design.BITS):
            columns = [c for (c, r), site in sites.items() if r == row and site.bit == bit]
            if not columns:
                continue
            y = enable_track_y(row, bit)
            bus = enable_bus_x(bit)
            risers = [snap(slice_origin(c, row)[0] + design.ENABLE_X) for c in columns]
            box(top, layout, "Metal3", bus - CAP, y - WIRE / 2, max(risers) + CAP, y + WIRE / 2)
            box(top, layout, "Metal4", bus - WIRE / 2, y - CAP, bus + WIRE / 2, y + CAP)
            _cut(top, layout, "Via3", bus, y)
            en_y = snap(slice_origin(0, row)[1] + slice_en_y())
            for x in risers:
                _pad(top, layout, "Metal2", x, y)
                _cut(top, layout, "Via2", x, y)
                box(top, layout, "Metal2", x - WIRE / 2, y, x + WIRE / 2, en_y)
                _pad(top, layout, "Metal2", x, en_y)
                box(top, layout, "Metal1", x - CAP, en_y - CUT / 2 - RULES["V1.c"], x + CAP,
                    en_y + CUT / 2 + RULES["V1.c"])
                _cut(top, layout, "Via1", x, en_y)

    # the buses drop to Metal2 under the array's guard ring and run down to their pins
    for bit in range(design.BITS):
        x = enable_bus_x(bit)
        _vpad(top, layout, "Metal2", x, bus_low)
        box(top, layout, "Metal3", x - WIRE / 2, bus_low - 0.375, x + WIRE / 2, bus_low + 0.375)
        _cut(top, layout, "Via2", x, bus_low)
        _cut(top, layout, "Via3", x, bus_low)
        pin_y = snap(_block_bottom() - PIN_H)
        box(top, layout, "Metal2", x - WIRE / 2, pin_y, x + WIRE / 2, bus_low + CAP)
        pin(top, layout, "Metal2", f"B[{bit}]", x - WIRE / 2, pin_y, x + WIRE / 2, pin_y + PIN_H)


def _collector_y(row):
    """VSS and VDD collector boxes' y extents in a dummy row."""
    base = row * PY
    return (snap(base + VSS_BAND[0]), snap(base + VSS_BAND[1])), (snap(base + VDD_BAND[0]), snap(base + VDD_BAND[1]))


def collectors():
    """{(net, 'bottom'|'top'): (x1, y1, x2, y2)} of the four Metal3 collectors."""
    tree_left = tree_input()[0]
    tree_a_left = snap(tree_left - 0.27)
    tree_b_right = snap(lo_tree.b_shift()[0] - tree_a_left)
    ring_right = snap(lo_tree.b_shift()[0] - tree_left + 1.8 + ROUTE_W / 2 + BLOCK_CLEAR)
    bottom_vss, bottom_vdd = _collector_y(-1)
    top_vss, top_vdd = _collector_y(ROWS)
    return {
        ("VSS", "bottom"): (tree_a_left, *bottom_vss[:1], (COLUMNS + 1) * PX, bottom_vss[1]),
        ("VDD", "bottom"): (tree_a_left, bottom_vdd[0], snap(ring_right - 0.6), bottom_vdd[1]),
        ("VSS", "top"): (-PX, top_vss[0], tree_b_right, top_vss[1]),
        ("VDD", "top"): (-PX, top_vdd[0], tree_b_right, top_vdd[1]),
    }


def _grid(top, layout, geometry):
    """Metal1 row rails joined across the gaps, Metal2 straps on the column boundaries, Metal3
    collectors in the dummy rows."""
    boxes = collectors()
    for box_ in boxes.values():
        box(top, layout, "Metal3", *box_)

    ring_bottom = snap(-PY - geometry.ring_clearance - geometry.ring_width)
    ring_top = snap((ROWS + 1) * PY + geometry.ring_clearance + geometry.ring_width)
    for k in range(COLUMNS + 1):
        x1, x2 = boundary_strap(k)
        net = "VDD" if k % 2 == 0 else "VSS"
        if net == "VDD":
            y1 = boxes[("VDD", "bottom")][1]
            y2 = boxes[("VDD", "top")][3]
        else:
            y1, y2 = ring_bottom, ring_top
        box(top, layout, "Metal2", x1, y1, x2, y2)
        for where in ("bottom", "top"):
            collector = boxes[(net, where)]
            _via_fill(top, layout, "Via2", x1, collector[1], x2, collector[3])
        if net == "VSS":
            width = geometry.ring_width
            _via_fill(top, layout, "Via1", x1, ring_bottom, x2, ring_bottom + width)
            _via_fill(top, layout, "Via1", x1, ring_top - width, x2, ring_top)

        # rails joined across the gap, Via1 onto this strap's own rail in every row
        slice_width = slice_pins()["VSS"][2]
        left = snap((k - 1) * PX + design.SLICE_X + slice_width) if k > 0 else x1
        right = snap(k * PX + design.SLICE_X) if k < COLUMNS else x2
        left, right = min(left, x1), max(right, x2)
        vss_rail, vdd_rail = slice_rails()
        for row in range(ROWS):
            y0 = snap(row * PY + design.SLICE_Y)
            for rail, rail_net in ((vss_rail, "VSS"), (vdd_rail, "VDD")):
                box(top, layout, "Metal1", left, y0 + rail[0], right, y0 + rail[1])
                if rail_net == net:
                    _via_fill(top, layout, "Via1", x1, y0 + rail[0], x2, y0 + rail[1])


def _decaps(top, layout, geometry):
    """A decap under every dummy unit of the bottom and top rows. The top row's copy is mirrored
    about the height that puts its gate tap level with the bottom row's, and its VSS bar is carried
    up to the array's guard ring on Metal1."""
    cell = layout.cell("scpa6_decap") or draw_decap(layout)
    mos, x0, _, _, (_, tap_y) = decap_geometry()
    mirror = snap(ROWS * PY + 2 * tap_y)
    ring_top = snap((ROWS + 1) * PY + geometry.ring_clearance + geometry.ring_width)
    for column in range(-1, COLUMNS + 1):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(column * PX), um(-PY))))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, um(column * PX), um(mirror))))
        x = column * PX + x0
        box(top, layout, "Metal1", x, snap(mirror - DECAP_BAR[1]), snap(x + mos.span), ring_top)


def _tuners(top, layout, b_trans):
    tuner = draw_tuner(layout, "duty_tuner_n", "n")
    bbox = tuner.dbbox()
    ring_box = db.DBox(0.0, 0.0, 32.14, 11.84)
    if abs(bbox.left + 0.1) > 1e-6 or abs(bbox.bottom + 0.1) > 1e-6:
        raise AssertionError(f"unexpected tuner outline {bbox}")
    tree_in_a = tree_input()
    tree_in_b = b_trans * db.DPoint(*tree_in_a)
    tree_in_b = (snap(tree_in_b.x), snap(tree_in_b.y))
    gap = design.TUNER_GAP
    x_a, x_av, x_bv, pad_a, pad_b = tuner_placement(tree_in_a, tree_in_b, ring_box, gap)
    x_b = snap(x_a + ring_box.width() + gap)
    inner_top = snap(PAIR_TOP - TUNER_RING)
    y = snap(inner_top - TUNER_CLEAR - ring_box.height())
    for x in (x_a, x_b):
        top.insert(db.CellInstArray(tuner.cell_index(), db.Trans(um(x), um(y))))
    inner = (snap(x_a - TUNER_CLEAR), snap(y - TUNER_CLEAR), snap(x_b + ring_box.width() + TUNER_CLEAR), inner_top)
    ring = substrate_ring(top, layout, inner, width=TUNER_RING, label="VSS")
    # each tuner's own ring joined to the pair's ring at its corners
    for x in (x_a, x_b):
        box(top, layout, "Metal1", inner[0] if x == x_a else x, inner[1], x + 1.0, y + 0.6)
        box(top, layout, "Metal1", x + ring_box.width() - 1.0, inner[1],
            inner[2] if x == x_b else x + ring_box.width(), y + 0.6)

    pin_y = snap(_block_bottom() - PIN_H)
    out_y = snap(y + 5.64)
    signals = []
    for label, x, bits in (("A", x_a, ("DCA", "DFA")), ("B", x_b, ("DCB", "DFB"))):
        # LO input: in from the left at IN, then down to the pin
        lo_x = snap(x - 2.0)
        _strip(top, layout, "Metal2", x + 0.3, out_y, lo_x, out_y)
        _strip(top, layout, "Metal2", lo_x, out_y, lo_x, pin_y)
        signals.append((f"LO_{label}", lo_x))
        # code bits straight down
        for prefix, xs in ((bits[0], (3.495, 5.025, 6.555, 8.085)),
                           (bits[1], (16.845, 18.375, 19.905, 21.435, 22.965, 24.495, 26.025))):
            for index, bit_x in enumerate(xs):
                _strip(top, layout, "Metal2", snap(x + bit_x), snap(y + 0.3), snap(x + bit_x), pin_y)
                signals.append((f"{prefix}[{index}]", snap(x + bit_x)))
    for text, x in signals:
        pin(top, layout, "Metal2", text, x - WIRE / 2, pin_y, x + WIRE / 2, pin_y + PIN_H)

    # OUT to the trees on Metal4, both routes of one length
    half = ROUTE_W / 2
    routes = []
    for x, target, pad, vertical in ((x_a, tree_in_a, pad_a, x_av), (x_b, tree_in_b, pad_b, x_bv)):
        start = snap(x + ring_box.width() + 1.1)
        _strip(top, layout, "Metal2", snap(x + 31.84), out_y, start, out_y)
        via_stack(top, layout, "Metal2", "Metal4", start - 0.3, out_y - 0.3, start + 0.3, out_y + 0.3)
        via_stack(top, layout, "Metal2", "Metal4", pad - 0.3, target[1] - 0.3, pad + 0.3, target[1] + 0.3)
        _strip(top, layout, "Metal2", pad, target[1], target[0] + (0.2 if pad < target[0] else -0.2), target[1])
        if x == x_a:
            points = [(start, out_y), (start, CHANNEL_Y), (vertical, CHANNEL_Y), (vertical, target[1]),
                      (pad, target[1])]
        else:
            points = [(start, out_y), (vertical, out_y), (vertical, target[1]), (pad, target[1])]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            _strip(top, layout, "Metal4", x1, y1, x2, y2, half=half)
        routes.append(sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:])))
    if abs(routes[0] - routes[1]) > 0.02:
        raise AssertionError(f"tuner routes of {routes[0]:.3f} and {routes[1]:.3f} um")

    # supplies: VDD rails up to the bottom VDD collector, the pair's ring to the VSS collector
    boxes = collectors()
    vdd = boxes[("VDD", "bottom")]
    vss = boxes[("VSS", "bottom")]
    for x in (x_a, x_b):
        for offset in (10.0, 22.0):
            strap_x = free_x(x + offset)
            box(top, layout, "Metal2", strap_x - 0.3, y + 10.2, strap_x + 0.3, vdd[3])
            _via_fill(top, layout, "Via1", strap_x - 0.3, y + 10.2, strap_x + 0.3, y + 10.7)
            _via_fill(top, layout, "Via2", strap_x - 0.3, vdd[1], strap_x + 0.3, vdd[3])
    for strap_x in (free_x(x_a + 16.0), free_x(x_b + 16.0), free_x(x_b + 28.0)):
        box(top, layout, "Metal2", strap_x - 0.3, ring.outer[3] - TUNER_RING, strap_x + 0.3, vss[3])
        _via_fill(top, layout, "Via1", strap_x - 0.3, ring.outer[3] - TUNER_RING, strap_x + 0.3, ring.outer[3])
        _via_fill(top, layout, "Via2", strap_x - 0.3, vss[1], strap_x + 0.3, vss[3])
    return Tuners(x_a, x_b, y, ring_box.width(), ring_box.height(), x_av, x_bv)


def block_inner(tuners):
    """Left, bottom and right of the inside of the block's ring."""
    half = ROUTE_W / 2
    return (snap(tuners.route_a_x - half - BLOCK_CLEAR), snap(_block_bottom() + 0.5 + BLOCK_RING),
            snap(tuners.route_b_x + half + BLOCK_CLEAR))


def fill_fields(tuners):
    """Lower-left corner, columns and rows of each decap field: left of the tuners against the
    ring's left side, between the enable pins and tuner A's LO input, and under tree B against
    the ring's right side. The bottom row's VSS bar lies on the ring."""
    left, bottom, right = block_inner(tuners)
    y = snap(bottom - DECAP_BAR[0])
    (left_columns, left_rows), (middle_columns, middle_rows), (right_columns, right_rows) = design.DECAP_FILL
    return [
        (left, y, left_columns, left_rows),
        (1.0, y, middle_columns, middle_rows),
        (snap(right - right_columns * PX), y, right_columns, right_rows),
    ]


def _fill_decaps(top, layout, tuners):
    """The decap fields, each joined to VDD by a Metal2 spine through its rows' strips."""
    decap = layout.cell("scpa6_decap") or draw_decap(layout)
    fill = draw_fill(layout, decap)
    _, _, _, _, (_, tap_y) = decap_geometry()
    vdd = collectors()[("VDD", "bottom")]
    fields = fill_fields(tuners)
    # the left field's spine stands between two gate taps, clear of tree A's supply straps
    spines = (snap(fields[0][0] + PX + 7.0), free_x(13.0), None)
    for (x, y, columns, rows), spine in zip(fields, spines):
        for column in range(columns):
            for row in range(rows):
                top.insert(db.CellInstArray(fill.cell_index(), db.Trans(um(x + column * PX),
                                                                         um(y + row * design.DECAP_PITCH_Y))))
        strips = [snap(y + row * design.DECAP_PITCH_Y + tap_y) for row in range(rows)]
        if spine is None:
            # the right field's top strip lies in the VDD collector, which runs on to meet it
            spine = snap(x + 5.5)
            end = strips[-1]
        else:
            end = snap((vdd[1] + vdd[3]) / 2)
        box(top, layout, "Metal2", spine - 0.3, strips[0] - 0.3, spine + 0.3, end + 0.3)
        for strip_y in strips + ([end] if end not in strips else []):
            _via_fill(top, layout, "Via2", spine - 0.3, strip_y - 0.3, spine + 0.3, strip_y + 0.3)


def _block_bottom():
    return snap(PAIR_TOP - 2 * TUNER_RING - 2 * TUNER_CLEAR - 11.84 - BLOCK_CLEAR - BLOCK_RING - 0.5)


def _tree_supplies(top, layout, b_trans):
    """Tree A's spine and ring to the bottom collectors; tree B's, turned, to the top ones."""
    boxes = collectors()
    taps = lo_tree.supply_taps()
    for where, trans in (("bottom", db.DTrans()), ("top", b_trans)):
        for net in ("VDD", "VSS"):
            collector = boxes[(net, where)]
            via = trans * db.DBox(*taps[net])
            strap = db.DBox(via.left, min(via.bottom, collector[1]), via.right, max(via.top, collector[3]))
            box(top, layout, "Metal2", strap.left, strap.bottom, strap.right, strap.top)
            _via_fill(top, layout, "Via1", via.left, via.bottom, via.right, via.top)
            _via_fill(top, layout, "Via2", strap.left, collector[1], strap.right, collector[3])


def _block_ring(top, layout, tuners):
    """The block's p+ ring round everything drawn so far, joined to the VSS collectors."""
    left, bottom, right = block_inner(tuners)
    bbox = top.dbbox()
    if bbox.left < left - 1e-6 or bbox.right > right + 1e-6:
        raise AssertionError(f"the drawing {bbox} reaches past the ring's sides at {left} and {right}")
    inner = (left, bottom, right, snap(bbox.top + BLOCK_CLEAR))
    substrate_ring(top, layout, inner, width=BLOCK_RING, label="VSS")
    boxes = collectors()
    for where, x in (("bottom", inner[0]), ("top", inner[2])):
        vss = boxes[("VSS", where)]
        x1, x2 = (x - BLOCK_RING, vss[0]) if where == "bottom" else (vss[2], x + BLOCK_RING)
        box(top, layout, "Metal3", x1, vss[1], x2, vss[3])
        ring_side = (x - BLOCK_RING, x) if where == "bottom" else (x, x + BLOCK_RING)
        via_stack(top, layout, "Metal1", "Metal3", ring_side[0], vss[1], ring_side[1], vss[3])


def _array_pins(top, layout, sites, geometry):
    """TOP on the array's TopMetal2 bar, the probes' bottom plates, and the supplies."""
    array_ring_top = snap((ROWS + 1) * PY + geometry.ring_clearance + geometry.ring_width)
    strap_half = geometry.strap_width / 2
    pin(top, layout, "TopMetal2", "TOP", PX - strap_half, snap(array_ring_top - 2.5),
        (COLUMNS - 1) * PX + strap_half, snap(array_ring_top + 0.5))
    for (column, row), site in sites.items():
        if site.bit == centroid.PROBE:
            x, y = landing_centre(geometry, column, row)
            pin(top, layout, "Metal2", site.name, x - 0.4, y - 0.2, x + 0.4, y + 0.2)
    # the supplies enter along the whole length of all four collectors
    for (net, _), (x1, y1, x2, y2) in collectors().items():
        pin(top, layout, "Metal3", net, x1, y1, x2, y2)


def build(path, name="scpa6"):
    return tech.write_cell(path, draw_scpa6, name)


if __name__ == "__main__":
    import sys
    build(sys.argv[1] if len(sys.argv) > 1 else "scpa6.gds")
