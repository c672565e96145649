"""The LO tree of one half: a buffer column left of the array and a wire tree to each row's slices."""

import math
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from . import centroid, tech
from .capacitor_array import ArrayGeometry
from .devices import END_COLUMN, Mos, box, draw_mos, pin, tap, via_array
from .guard_ring import substrate_ring
from . import design
from .switch_slice import default_geometry, draw_switch_slice
from .tech import RULES, snap

HALF = "A"
X_V = default_geometry().column(0)
LEAF_X = snap(design.SLICE_X + X_V)

# Every track of this half lies above the slices' LO line, so the copy turned by 180 degrees for
# half B stays below the line. The verticals stand over a slice's first source column, clear of the
# strap on the column boundary, and the root's over the middle of its slice. The first step is a full track pitch because the turned copy's leaf
# pad sits under each L3 riser.
TRACK_STEP = 0.41
LEVELS = ("L3", "L2", "L1", "feed")
STUB = (-0.5, 0.5)
STUB_HALF = 0.11

WIRE_HALF = RULES["Mn.a"] / 2
CUT = RULES["Vn.a"]
CAP = snap(CUT / 2 + RULES["Vn.c1"])
SIDE = snap(CUT / 2 + RULES["Vn.c"])

# buffer column
RING = 0.6
ARRAY_CLEARANCE = 0.5
BLOCK_GAP = 0.6
LANE = 0.6
SPINE = 1.0
# The trunk's PMOS sets the column's width. Narrower than 28.76 um, the decap field that sits
# against the block's ring under tree B would reach the array's guard ring.
COLUMN_WIDTH = 29.5
# Each row inverter lies on its side with its N-P gap 4.0 um up the row, where its gate is fed
# and its output leaves for the feed, which stays at that height until JOG_X. Higher, the turned
# copy's feeds would meet the array's right-hand VSS via stacks, which lie 4.47 to 6.37 um up
# each row as seen from this copy.
ROW_GATE = 4.0
JOG_X = snap(-design.PITCH_X - 4.4)
# The receiver's upper gate strap takes IN at the height that the block's tuner routes are
# solved for.
IN_Y = 10.505

# Sites and leaves

def default_sites():
    return centroid.build_map(design.BITS, design.COLUMNS, design.ROWS)


def half_sites(sites=None, half=HALF):
    """The (column, row) of every site of a half, by row and then column."""
    sites = default_sites() if sites is None else sites
    found = sorted(((c, r) for (c, r), site in sites.items() if site.half == half), key=lambda p: (p[1], p[0]))
    expected = design.COLUMNS * design.ROWS // 2
    if len(found) != expected:
        raise ValueError(f"half {half} has {len(found)} sites, expected {expected}")
    for row in range(design.ROWS):
        count = sum(1 for _, r in found if r == row)
        if count != design.COLUMNS // 2:
            raise ValueError(f"row {row} holds {count} sites of half {half}, expected {design.COLUMNS // 2}")
        row_tree([c for c, r in found if r == row])
    return found


def row_tree(columns):
    """Levels of a row's tree as lists of (left, right) column pairs, L3 first, and the root column.

    Every midpoint below the root must fall on a column, and the root on the array's centre."""
    nodes = sorted(columns)
    if len(nodes) != 8:
        raise ValueError(f"a row tree takes 8 leaves, not {len(nodes)}")
    levels = []
    for level in LEVELS[:3]:
        pairs = list(zip(nodes[::2], nodes[1::2]))
        levels.append(pairs)
        nodes = [(a + b) / 2 for a, b in pairs]
        if level != "L1" and any(node != int(node) for node in nodes):
            raise ValueError(f"the {level} midpoints {nodes} do not all fall on a column")
        nodes = [int(node) if node == int(node) else node for node in nodes]
    root = nodes[0]
    if root != (design.COLUMNS - 1) / 2:
        raise ValueError(f"the row root is at column {root}, not at the centre {(design.COLUMNS - 1) / 2}")
    return levels, root


@lru_cache(maxsize=1)
def lo_pin():
    """The LO pin box of a drawn switch slice, in the slice's own um."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw_switch_slice(layout)
    index = tech.layer(layout, "Metal1.pin")
    texts = [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string == "LO"]
    if len(texts) != 1:
        raise RuntimeError(f"the switch slice has {len(texts)} LO labels")
    point = db.Point(texts[0].text.x, texts[0].text.y)
    boxes = [shape.box for shape in cell.shapes(index).each() if shape.is_box() and shape.box.contains(point)]
    if len(boxes) != 1:
        raise RuntimeError("no single Metal1 pin box lies under the slice's LO label")
    found = boxes[0].to_dtype(tech.DBU)
    return (found.left, found.bottom, found.right, found.top)


def lo_y():
    _, bottom, _, top = lo_pin()
    return snap((bottom + top) / 2)


def column_x(column):
    return snap(column * design.PITCH_X + LEAF_X)


def leaf_y(row):
    return snap(row * design.PITCH_Y + design.SLICE_Y + lo_y())


def leaf_points(sites=None):
    """Leaf points of half A, LEAF0 first."""
    return [(column_x(c), leaf_y(r)) for c, r in half_sites(sites)]


def b_shift():
    return (snap(2 * column_x(0) + (design.COLUMNS - 1) * design.PITCH_X),
            snap(2 * leaf_y(0) + (design.ROWS - 1) * design.PITCH_Y))


def b_placement(sites=None):
    """The placement of the second instance, which serves half B: R180, then the shift."""
    sites = default_sites() if sites is None else sites
    for c, r in half_sites(sites):
        mirror = (design.COLUMNS - 1 - c, design.ROWS - 1 - r)
        if sites[mirror].half == HALF:
            raise ValueError(f"site {(c, r)} turns onto {mirror}, which is not of the other half")
        if (sites[(c, r)].bit == centroid.PROBE) != (sites[mirror].bit == centroid.PROBE):
            raise ValueError(f"the probe does not turn onto the other half's probe at {(c, r)}")
    return db.DTrans(db.DTrans.R180, db.DVector(*b_shift()))


# Wires

def _cut(cell, layout, via, x, y):
    box(cell, layout, via, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def _pad(cell, layout, metal, x, y):
    """Metal around a cut, capped left and right."""
    box(cell, layout, metal, x - CAP, y - SIDE, x + CAP, y + SIDE)


def _track(cell, layout, x1, x2, y):
    """A Metal3 track between two cut centres."""
    box(cell, layout, "Metal3", min(x1, x2) - CAP, y - WIRE_HALF, max(x1, x2) + CAP, y + WIRE_HALF)


def _riser(cell, layout, x, y1, y2, bottom="Via2"):
    """A Metal2 vertical between two cut centres, Via2 on top.

    The pads are capped sideways, so that a pad ends 0.1 um from its cut along the vertical and
    the other half's leaf pad one track below stays a full space away."""
    low, high = sorted((y1, y2))
    box(cell, layout, "Metal2", x - WIRE_HALF, low - SIDE, x + WIRE_HALF, high + SIDE)
    for y, via in ((y1, bottom), (y2, "Via2")):
        _pad(cell, layout, "Metal2", x, y)
        _cut(cell, layout, via, x, y)


# Inverters

GATE_HALF = snap(RULES["Cnt.a"] / 2 + RULES["Cnt.d"])
STRAP_HALF = 0.155
RISER_HALF = 0.1
ACTIV_OFFSET = 0.25
STRIP_MARGIN = 0.1
BAR_PITCH = 1.0
RAIL = 0.6
RAIL_CLEAR = 0.4
CUT_PITCH = snap(CUT + RULES["Vn.b"])
LINK_HALF = 0.555


@dataclass(frozen=True)
class Inverter:
    """An NMOS and a PMOS side by side, drawn with the N-P gap on x = 0 and fingers upright.

    A poly bar under the fingers is contacted under every one of them. With both_ends, each
    device has a second bar above its fingers and a Metal1 riser in the gap joins the straps, so
    that long gates are fed from both ends. Sources and drains leave on Metal2 bars across the
    fingers, the NMOS sources to the left and the PMOS sources to the right."""

    nmos: Mos
    pmos: Mos
    gap: float = 0.8
    both_ends: bool = True

    def __post_init__(self):
        if self.nmos.length != self.pmos.length:
            raise ValueError("the gate bars join fingers of one length")
        if self.gap < RULES["NW.c"] + RULES["NW.d"] - 1e-9:
            raise ValueError(f"gap {self.gap} leaves no room for the NWell edge")

    @property
    def top(self):
        """The upper gate bar's centre, above the lower one's."""
        return snap(max(self.nmos.width, self.pmos.width) + 2 * ACTIV_OFFSET)

    @property
    def length(self):
        """From the lower gate bar's centre to the far end of the drawing along the fingers."""
        if self.both_ends:
            return snap(self.top + STRAP_HALF)
        return snap(max(self.nmos.width, self.pmos.width) + ACTIV_OFFSET + RULES["Gat.c"])

    @property
    def step(self):
        """Gate bar to gate bar when another inverter stands right above."""
        return snap(self.top + 2 * STRAP_HALF + RULES["M1.e"])

    @property
    def finger(self):
        """x of the NMOS's last finger and, negated, of the PMOS's first."""
        return snap(self.gap / 2 + END_COLUMN + self.nmos.length / 2)

    def rails(self):
        """x of the centres of the VSS and VDD rails that a row inverter brings with it."""
        return (snap(-self.gap / 2 - self.nmos.span - RAIL_CLEAR - RAIL / 2),
                snap(self.gap / 2 + self.pmos.span + RAIL_CLEAR + RAIL / 2))


# The kit's PMOS model drives less per um on longer fingers: at ss_hot 0.5% less at 13 um than
# at 10.5 um, 12% less at 18 um and 36% less at 23.6 um. PMOS fingers therefore stop at 12.6 um,
# while NMOS fingers may run to 20 um (a few percent more drive per um than at 10 um).
PMOS_FINGER = 12.6


def inverter(n_width, p_width, n_fingers, p_fingers, both_ends=True):
    devices = []
    for kind, width, fingers in (("nmos", n_width, n_fingers), ("pmos", p_width, p_fingers)):
        finger = snap(width / fingers)
        if abs(finger * fingers - width) > 1e-6:
            raise ValueError(f"{width} um of {kind} does not split into {fingers} fingers on the grid")
        if kind == "pmos" and finger > PMOS_FINGER + 1e-9:
            raise ValueError(f"PMOS fingers of {finger} um are longer than {PMOS_FINGER} um")
        devices.append(Mos(kind, finger, design.SLICE_L, fingers))
    return Inverter(*devices, both_ends=both_ends)


# Magic extracts every finger as a transistor of its own and the duty bench simulates two trees,
# so the fingers are as long as the column and the PMOS model allow. The stages stand in one
# stack and the row inverters lie on their sides, where a 4 x 11.375 um PMOS fits the column.
# The 20 um fingers are fed from both ends. The riser that does it adds a few fF of coupling to
# the gate, so fingers of 12.6 um or less are fed from the lower bar alone, except in the
# receiver, whose upper strap takes IN.
RECEIVER_INVERTER = inverter(design.TREE_RECEIVER_N_W, design.TREE_RECEIVER_P_W, 1, 1)
PREDRIVER_INVERTER = inverter(design.TREE_PREDRIVER_N_W, design.TREE_PREDRIVER_P_W, 1, 2, both_ends=False)
INPUT_INVERTER = inverter(design.TREE_INPUT_N_W, design.TREE_INPUT_P_W, 2, 3, both_ends=False)
FIRST_INVERTER = inverter(design.TREE_FIRST_N_W, design.TREE_FIRST_P_W, 2, 9)
TRUNK_INVERTER = inverter(design.TREE_TRUNK_N_W, design.TREE_TRUNK_P_W, 4, 15)
ROW_INVERTER = inverter(design.TREE_ROW_N_W, design.TREE_ROW_P_W, 2, 4, both_ends=False)
STAGES = (RECEIVER_INVERTER, PREDRIVER_INVERTER, INPUT_INVERTER, FIRST_INVERTER, TRUNK_INVERTER)

# Bottom to top. The trunk stands where its drains cross the root's height, and the input, first
# and trunk stages hand the LO down to each other from above. Only the predriver's output, the
# lightest of them, runs the length of the trunk and the first stage, on Metal3.
STACK = (RECEIVER_INVERTER, PREDRIVER_INVERTER, TRUNK_INVERTER, FIRST_INVERTER, INPUT_INVERTER)
# How far up the trunk's fingers the root is, which puts the stack's top as low as the PMOS allows
TRUNK_ROOT = 12.0


def _device_shapes(inverter, layout, cell):
    n, p = inverter.nmos, inverter.pmos
    half = inverter.gap / 2
    ends = {key: snap(upper_bar(mos) + GATE_HALF) if inverter.both_ends else snap(upper_bar(mos) - ACTIV_OFFSET + RULES["Gat.c"])
            for key, mos in (("n", n), ("p", p))}
    return {key: draw_mos(cell, layout, mos, left, ACTIV_OFFSET, margins=(STRIP_MARGIN, STRIP_MARGIN),
                          gate_ends=(-GATE_HALF, ends[key]))
            for key, mos, left in (("n", n, snap(-half - n.span)), ("p", p, half))}


def upper_bar(mos):
    """A device's upper gate bar, above the lower one; the shorter device of a pair has its own."""
    return snap(mos.width + 2 * ACTIV_OFFSET)


@lru_cache(maxsize=None)
def via_ranges(inverter):
    """{"n": (low, high), "p": (low, high)}: where a Via1 fits on each device's strips."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    shapes = _device_shapes(inverter, layout, layout.create_cell("scratch"))
    reach = snap(CUT / 2 + RULES["V1.c1"])
    return {key: (snap(max(strip[1] for strip in found.strips.values()) + reach),
                  snap(min(strip[3] for strip in found.strips.values()) - reach))
            for key, found in shapes.items()}


@lru_cache(maxsize=None)
def bars(inverter, anchor=None):
    """(y, "S" or "D") of the Metal2 bars across the fingers, bottom first.

    Bars alternate between sources and drains. Without an anchor they spread evenly over the
    fingers; with one, a drain bar lies on it and the others follow at BAR_PITCH."""
    ranges = via_ranges(inverter)
    low = min(found[0] for found in ranges.values())
    high = max(found[1] for found in ranges.values())
    if anchor is None:
        count = max(2, math.ceil((high - low) / BAR_PITCH - 1e-9) + 1)
        found = [(snap(low + index * (high - low) / (count - 1)), "SD"[index % 2]) for index in range(count)]
    else:
        if not low - 1e-9 <= anchor <= high + 1e-9:
            raise ValueError(f"the anchor {anchor} lies off the strips ({low} to {high})")
        below = int((anchor - low) / BAR_PITCH + 1e-9)
        above = int((high - anchor) / BAR_PITCH + 1e-9)
        found = [(snap(anchor + index * BAR_PITCH), "DS"[index % 2]) for index in range(-below, above + 1)]
    n_low, n_high = ranges["n"]
    if not any(kind == "D" and n_low - 1e-9 <= y <= n_high + 1e-9 for y, kind in found):
        raise ValueError("no drain bar reaches the NMOS")
    return tuple(found)


@dataclass
class Placed:
    """A drawn inverter: its placement and, in the inverter's own frame, its bars and outline."""

    trans: db.DCplxTrans
    inverter: Inverter
    bars: tuple
    outline: db.DBox

    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return snap(point.x), snap(point.y)

    def drain_bars(self):
        return [y for y, kind in self.bars if kind == "D"]

    def bounds(self):
        found = self.trans * self.outline
        return snap(found.left), snap(found.bottom), snap(found.right), snap(found.top)


def draw_inverter(cell, layout, inverter, trans, supplies, anchor=None, strapped=False):
    """Draw an inverter into cell, placed by trans from its own frame.

    supplies are the x, in that frame, where the NMOS and PMOS source bars land on VSS and VDD
    metal that the caller draws. strapped adds a Via2 to every PMOS landing, for a Metal3 strap
    that the caller draws over the VDD metal."""
    scratch = layout.create_cell("lo_tree_inverter")
    shapes = _device_shapes(inverter, layout, scratch)
    top = inverter.top

    # gate bars and straps: one lower bar under both devices, an upper bar on each, all joined by
    # the riser in the gap
    centres = {key: [snap((left + right) / 2) for left, right in found.gates] for key, found in shapes.items()}
    every = sorted(centres["n"] + centres["p"])
    bars_at = [(0.0, every)]
    if inverter.both_ends:
        bars_at += [(upper_bar(mos), centres[key]) for key, mos in (("n", inverter.nmos), ("p", inverter.pmos))]
    size = RULES["Cnt.a"] / 2
    end = size + RULES["M1.c1"]
    for y, fingers in bars_at:
        box(scratch, layout, "GatPoly", fingers[0] - GATE_HALF, y - GATE_HALF, fingers[-1] + GATE_HALF, y + GATE_HALF)
        for centre in fingers:
            box(scratch, layout, "Cont", centre - size, y - size, centre + size, y + size)
        box(scratch, layout, "Metal1", min(fingers[0] - end, -RISER_HALF), y - STRAP_HALF,
            max(fingers[-1] + end, RISER_HALF), y + STRAP_HALF)
    if inverter.both_ends:
        box(scratch, layout, "Metal1", -RISER_HALF, 0.0, RISER_HALF, top)

    # source and drain bars
    ranges = via_ranges(inverter)
    found_bars = bars(inverter, anchor)
    for y, kind in found_bars:
        first = 0 if kind == "S" else 1
        xs = {}
        for key, mos in (("n", inverter.nmos), ("p", inverter.pmos)):
            low, high = ranges[key]
            inside = low - 1e-9 <= y <= high + 1e-9
            xs[key] = [shapes[key].columns[index] for index in range(first, mos.fingers + 1, 2)] if inside else []
            for x in xs[key]:
                _cut(scratch, layout, "Via1", x, y)
        if kind == "S":
            runs = []
            if xs["n"]:
                runs.append((supplies[0], max(xs["n"])))
                _cut(scratch, layout, "Via1", supplies[0], y)
            if xs["p"]:
                runs.append((min(xs["p"]), supplies[1]))
                _cut(scratch, layout, "Via1", supplies[1], y)
                if strapped:
                    _cut(scratch, layout, "Via2", supplies[1], y)
        else:
            every = xs["n"] + xs["p"] + [0.0]
            runs = [(min(every), max(every))]
        for left, right in runs:
            box(scratch, layout, "Metal2", left - CAP, y - SIDE, right + CAP, y + SIDE)

    outline = scratch.dbbox()
    itrans = trans.to_itrans(layout.dbu)
    for index in layout.layer_indexes():
        cell.shapes(index).insert(scratch.shapes(index), itrans)
    layout.delete_cell(scratch.cell_index())
    return Placed(trans, inverter, found_bars, outline)


def _gate_via(cell, layout, placed, x, upper, side=1):
    """Two Via1 onto one of the gate straps, at x and one cut pitch further along side, in the
    inverter's own frame; returns the first cut's centre."""
    y = placed.inverter.top if upper else 0.0
    second = snap(x + side * CUT_PITCH)
    reach = (min(x, second, 0.0), max(x, second, 0.0))
    for along in (x, second):
        _cut(cell, layout, "Via1", *placed.at(along, y))
    # the pad runs on past the second cut, so that a landing with nothing else on Metal2 meets
    # the minimum area
    far = snap(second + side * (CAP + 0.05))
    near = snap(x - side * CAP)
    pad = placed.trans * db.DBox(min(near, far), y - SIDE, max(near, far), y + SIDE)
    box(cell, layout, "Metal2", pad.left, pad.bottom, pad.right, pad.top)
    strap = placed.trans * db.DBox(reach[0] - CAP, y - STRAP_HALF, reach[1] + CAP, y + STRAP_HALF)
    box(cell, layout, "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    return placed.at(x, y)


# Buffer column

@dataclass(frozen=True)
class Column:
    """x positions of the buffer column, right to left."""

    ring_right: float
    tap: float            # row output vias
    row_gate: float       # the row inverters' gate strap, where the trunk's tree lands
    rows_end: float       # the far end of their fingers
    lanes: tuple          # x3, x2, x1 of the trunk-to-row tree
    spine: tuple
    stages: float         # centre of the N-P gap of the stages from IN to the trunk
    ring_left: float


def column_plan():
    """The buffer column sits so far left that its turned copy clears the array's right side."""
    geometry = ArrayGeometry()
    right_extent = (geometry.columns + 1) * geometry.pitch_x + geometry.side_clearance + geometry.rail_width
    left_extent = -(geometry.pitch_x + geometry.side_clearance + geometry.rail_width)
    ring_right = snap(min(b_shift()[0] - right_extent, left_extent) - ARRAY_CLEARANCE)
    rows_end = snap(ring_right - RING - BLOCK_GAP)
    row_gate = snap(rows_end - ROW_INVERTER.length)
    tap = snap(row_gate + [y for y, kind in bars(ROW_INVERTER) if kind == "D"][-1])
    x3 = snap(row_gate - LANE)
    lanes = (x3, snap(x3 - LANE), snap(x3 - 2 * LANE))
    spine_right = snap(lanes[2] - 0.5)
    spine = (snap(spine_right - SPINE), spine_right)
    stages = snap(spine[0] - BLOCK_GAP - max(stage.pmos.span for stage in STAGES) - TRUNK_INVERTER.gap / 2)
    n_left = min(snap(stages - stage.gap / 2 - stage.nmos.span) for stage in STAGES)
    ring_left = snap(ring_right - COLUMN_WIDTH)
    if n_left - BLOCK_GAP < ring_left + RING - 1e-9:
        raise ValueError(f"the stages reach {n_left}, past the column's left ring at {ring_left}")
    return Column(ring_right, tap, row_gate, rows_end, lanes, spine, stages, ring_left)


def row_gate_y(row):
    """Height of a row inverter's N-P gap, where its gate is fed and its output leaves."""
    return snap(row * design.PITCH_Y + ROW_GATE)


def row_outputs():
    """Where each row inverter's output steps up to its feed (a Via2 centre), row 0 first."""
    x = column_plan().tap
    return [(x, row_gate_y(row)) for row in range(design.ROWS)]


def _m2(cell, layout, x1, y1, x2, y2):
    """A Metal2 wire between two centre points, one straight run."""
    if x1 != x2 and y1 != y2:
        raise ValueError("a wire runs straight")
    box(cell, layout, "Metal2", min(x1, x2) - WIRE_HALF, min(y1, y2) - WIRE_HALF,
        max(x1, x2) + WIRE_HALF, max(y1, y2) + WIRE_HALF)


def _jump(cell, layout, x1, x2, y):
    """A Metal3 run between two Metal2 points, with Via2 at both."""
    _track(cell, layout, x1, x2, y)
    for x in (x1, x2):
        _cut(cell, layout, "Via2", x, y)
        _pad(cell, layout, "Metal2", x, y)


def root_y():
    return snap(sum(row_gate_y(row) for row in range(design.ROWS)) / design.ROWS)


def stage_gates():
    """Lower gate bars of the stages, in STACK order.

    The receiver's upper strap is at IN_Y and the predriver stands on it. The trunk stands
    TRUNK_ROOT below the root, where its drain bar must reach both of its devices, and clear of
    the predriver; the first and input stages stand on the trunk."""
    reach = via_ranges(TRUNK_INVERTER)
    low = max(found[0] for found in reach.values())
    high = min(found[1] for found in reach.values())
    if not low - 1e-9 <= TRUNK_ROOT <= high + 1e-9:
        raise ValueError(f"the root lies {TRUNK_ROOT} um up the trunk, off its drains ({low} to {high})")
    receiver = snap(IN_Y - RECEIVER_INVERTER.top)
    predriver = snap(receiver + RECEIVER_INVERTER.step)
    trunk = snap(root_y() - TRUNK_ROOT)
    if trunk < predriver + PREDRIVER_INVERTER.step - 1e-9:
        raise ValueError(f"the trunk at {trunk} overlaps the predriver below it")
    first = snap(trunk + TRUNK_INVERTER.step)
    return [receiver, predriver, trunk, first, snap(first + FIRST_INVERTER.step)]


def input_point():
    """The centre of the IN pin's outer edge, where the tuner's route lands."""
    return column_plan().ring_left, IN_Y


def supply_taps():
    """Via1 boxes where the block's straps meet the column: the spine's foot and the ring's lower side."""
    plan = column_plan()
    bottom = column_bottom()
    spine = (snap(plan.spine[0] + 0.1), snap(bottom + RING + BLOCK_GAP), snap(plan.spine[1] - 0.1),
             snap(bottom + RING + BLOCK_GAP + 0.4))
    ring = (snap(plan.stages - 0.4), bottom, snap(plan.stages + 0.4), snap(bottom + RING))
    return {"VDD": spine, "VSS": ring}


def column_bottom():
    """Lower edge of the column's ring, below the receiver."""
    return snap(stage_gates()[0] - STRAP_HALF - BLOCK_GAP - RING)


def draw_buffers(cell, layout, plan):
    """Draw the buffer column; returns the output tap (Via2 centre) of every row inverter."""
    x3, x2, x1 = plan.lanes
    spine_left, spine_right = plan.spine
    ring_inner_right = snap(plan.ring_right - RING)
    ring_inner_left = snap(plan.ring_left + RING)
    spine_x = snap((spine_left + spine_right) / 2)

    # row inverters on their sides, NMOS below, gate bar towards the lanes and fingers towards the
    # ring, each with its own supply rails; the output leaves from the drain bar nearest the ring
    vss_rail, vdd_rail = ROW_INVERTER.rails()
    taps = row_outputs()
    rows, wells = [], []
    for row, (tap_x, tap_y) in enumerate(taps):
        placed = draw_inverter(cell, layout, ROW_INVERTER, db.DCplxTrans(1, 90, True, plan.row_gate, tap_y),
                               (vss_rail, vdd_rail))
        rows.append(placed)
        _gate_via(cell, layout, placed, 0.0, upper=False)
        _cut(cell, layout, "Via2", tap_x, tap_y)

        vss_y, vdd_y = snap(tap_y + vss_rail), snap(tap_y + vdd_rail)
        tap(cell, layout, "p", plan.row_gate, vss_y - RAIL / 2, plan.rows_end, vss_y + RAIL / 2)
        box(cell, layout, "Metal1", plan.rows_end, vss_y - RAIL / 2, ring_inner_right + 0.1, vss_y + RAIL / 2)
        tap(cell, layout, "n", plan.row_gate, vdd_y - RAIL / 2, plan.rows_end, vdd_y + RAIL / 2, well=False)
        box(cell, layout, "Metal1", spine_right - 0.1, vdd_y - RAIL / 2, plan.row_gate, vdd_y + RAIL / 2)
        activ = placed.trans * db.DBox(ROW_INVERTER.gap / 2, ACTIV_OFFSET, ROW_INVERTER.gap / 2 + ROW_INVERTER.pmos.span,
                                       ACTIV_OFFSET + ROW_INVERTER.pmos.width)
        well = (snap(min(activ.left - RULES["NW.c"], plan.row_gate - RULES["NW.e"])), snap(activ.bottom - RULES["NW.c"]),
                snap(max(activ.right + RULES["NW.c"], plan.rows_end + RULES["NW.e"])), snap(vdd_y + RAIL / 2 + RULES["NW.e"]))
        box(cell, layout, "NWell", *well)
        wells.append(well)

    # trunk to row inputs: pairs, pairs of pairs, halves
    gates = [row_gate_y(row) for row in range(design.ROWS)]
    for y in gates:
        _m2(cell, layout, x3, y, plan.row_gate, y)
    nodes = gates
    for lane, next_lane in ((x3, x2), (x2, x1), (x1, None)):
        pairs = list(zip(nodes[::2], nodes[1::2]))
        nodes = []
        for low, high in pairs:
            _m2(cell, layout, lane, low, lane, high)
            middle = snap((low + high) / 2)
            if next_lane is not None:
                _jump(cell, layout, next_lane, lane, middle)
            nodes.append(middle)
    root = nodes[0]
    if abs(root - root_y()) > 1e-9:
        raise AssertionError("the row tree's root is off the rows' centre")

    # the stages, stacked from the receiver up
    supplies = (snap(plan.ring_left + RING / 2 - plan.stages), snap(spine_x - plan.stages))
    stages = {}
    for inverter, gate_y in zip(STACK, stage_gates()):
        anchor = snap(root - gate_y) if inverter is TRUNK_INVERTER else None
        stages[inverter] = draw_inverter(cell, layout, inverter, db.DCplxTrans(plan.stages, gate_y), supplies, anchor,
                                         strapped=True)
    receiver, predriver, feeder, first, trunk = (stages[inverter] for inverter in STAGES)

    # IN onto the receiver's upper strap, over its NMOS finger
    entry = _gate_via(cell, layout, receiver, -RECEIVER_INVERTER.finger, upper=True, side=-1)
    box(cell, layout, "Metal2", plan.ring_left, entry[1] - WIRE_HALF, entry[0], entry[1] + WIRE_HALF)
    pin(cell, layout, "Metal2", "IN", plan.ring_left, entry[1] - WIRE_HALF, plan.ring_left + 0.4,
        entry[1] + WIRE_HALF)

    # receiver output up the gap to the predriver's lower strap
    start = receiver.at(0.0, receiver.drain_bars()[-1])
    end = _gate_via(cell, layout, predriver, 0.0, upper=False)
    _m2(cell, layout, *start, *end)

    # predriver over the trunk and the first stage to the input stage on Metal3, a pair of cuts on
    # each of its drain bars and on the input stage's lower strap, clear of the gap where the
    # input stage's output comes down
    link = snap(PREDRIVER_INVERTER.finger - CUT_PITCH), PREDRIVER_INVERTER.finger
    reach = via_ranges(PREDRIVER_INVERTER)["p"][1]
    for y in (y for y in predriver.drain_bars() if y <= reach + 1e-9):
        for x in link:
            _cut(cell, layout, "Via2", *predriver.at(x, y))
    land = INPUT_INVERTER.finger, snap(INPUT_INVERTER.finger + CUT_PITCH)
    end = _gate_via(cell, layout, feeder, land[0], upper=False)
    for x in land:
        _cut(cell, layout, "Via2", *feeder.at(x, 0.0))
    start = predriver.at(PREDRIVER_INVERTER.finger, predriver.drain_bars()[0])
    box(cell, layout, "Metal3", start[0] - LINK_HALF, start[1] - CAP, start[0] + LINK_HALF, end[1] + CAP)

    # input and first stages down the gap to the upper strap of the stage below
    for driver, load in ((feeder, first), (first, trunk)):
        start = driver.at(0.0, driver.drain_bars()[0])
        end = _gate_via(cell, layout, load, 0.0, upper=True)
        _m2(cell, layout, *start, *end)

    # trunk out to the root
    out = trunk.at(0.0, snap(root - trunk.trans.disp.y))
    box(cell, layout, "Metal2", out[0], root - SIDE, x1 + WIRE_HALF, root + SIDE)

    # the spine: VDD for the stages' sources and the rows' rails, and the NWell's tie
    placed_stages = list(stages.values())
    pmos = [placed.trans * db.DBox(inverter.gap / 2, ACTIV_OFFSET, inverter.gap / 2 + inverter.pmos.span,
                                   ACTIV_OFFSET + inverter.pmos.width)
            for inverter, placed in stages.items()]
    well = (snap(min(activ.left for activ in pmos) - RULES["NW.c"]), snap(min(activ.bottom for activ in pmos) - RULES["NW.c"]),
            snap(spine_right + 0.1), snap(max(activ.top for activ in pmos) + RULES["NW.c"]))
    box(cell, layout, "NWell", *well)
    tie = (snap(spine_left + 0.2), snap(well[1] + RULES["NW.e"] + 0.06), snap(spine_right - 0.2),
           snap(well[3] - RULES["NW.e"] - 0.06))
    tap(cell, layout, "n", *tie, well=False)
    foot = supply_taps()["VDD"]
    top = max(placed.bounds()[3] for placed in placed_stages + rows)
    box(cell, layout, "Metal1", spine_left, foot[1], spine_right, max(tie[3], top))

    # a Metal3 strap over the spine takes the stages' PMOS current down to the foot alongside it
    strap_top = max(snap(placed.trans.disp.y + y) for placed in placed_stages for y, kind in placed.bars if kind == "S")
    box(cell, layout, "Metal3", spine_x - 0.4, foot[1], spine_x + 0.4, strap_top + CAP)
    box(cell, layout, "Metal2", *foot)
    via_array(cell, layout, "Via2", *foot, CUT, RULES["Vn.b"], RULES["Vn.c1"])
    pin(cell, layout, "Metal1", "VDD", spine_left, snap(root - 1.0), spine_right, snap(root + 1.0))

    # substrate ring round the column
    inner = (ring_inner_left, snap(column_bottom() + RING), ring_inner_right,
             snap(max(max(well[3] for well in wells), top) + BLOCK_GAP))
    substrate_ring(cell, layout, inner, width=RING, label="VSS")
    return taps


# The cell

def draw_lo_tree(layout, name="lo_tree", sites=None):
    """Draw the tree of half A; the origin is the lower-left corner of core unit (0, 0)."""
    leaves = half_sites(sites)
    b_placement(sites)
    cell = layout.create_cell(name)
    plan = column_plan()
    taps = draw_buffers(cell, layout, plan)
    root_x = snap((design.COLUMNS - 1) / 2 * design.PITCH_X + LEAF_X)
    if not plan.ring_right < JOG_X - CAP - RULES["Mn.b"]:
        raise AssertionError("the feed jog falls inside the buffer column")

    number = {site: index for index, site in enumerate(leaves)}
    for row in range(design.ROWS):
        columns = sorted(c for c, r in leaves if r == row)
        levels, _ = row_tree(columns)
        y0 = leaf_y(row)
        track = {level: snap(y0 + (step + 1) * TRACK_STEP) for step, level in enumerate(LEVELS)}

        # leaves
        for column in columns:
            x = column_x(column)
            box(cell, layout, "Metal1", x + STUB[0], y0 - STUB_HALF, x + STUB[1], y0 + STUB_HALF)
            pin(cell, layout, "Metal1", f"LEAF{number[(column, row)]}", x + STUB[0], y0 - STUB_HALF,
                x + STUB[1], y0 + STUB_HALF)
            _riser(cell, layout, x, y0, track["L3"], bottom="Via1")

        # tracks and the risers from their midpoints
        for level, upper, pairs in zip(LEVELS, LEVELS[1:], levels):
            for left, right in pairs:
                _track(cell, layout, column_x(left), column_x(right), track[level])
                middle = snap((column_x(left) + column_x(right)) / 2)
                _riser(cell, layout, middle, track[level], track[upper])

        # feed from the row inverter: low past the buffer column and the array's side, then up
        tap_x, tap_y = taps[row]
        _track(cell, layout, tap_x, JOG_X, tap_y)
        _riser(cell, layout, JOG_X, tap_y, track["feed"])
        _track(cell, layout, JOG_X, root_x, track["feed"])
    return cell


def build(path, name="lo_tree"):
    return tech.write_cell(path, draw_lo_tree, name)


if __name__ == "__main__":
    import sys
    build(sys.argv[1] if len(sys.argv) > 1 else "lo_tree.gds")
