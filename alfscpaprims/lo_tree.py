"""The LO tree of one half: a buffer column left of the array and a wire tree to each row's slices."""

import math
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from . import centroid, tech
from .capacitor_array import ArrayGeometry
from .devices import Mos, box, draw_mos, pin, tap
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
TAP_ROOM = 1.2
# Each row's gate bar runs along the row's lower edge and its output leaves 4.0 um up, where
# the feed stays until JOG_X. Higher, the turned copy's feeds would meet the array's right-hand
# VSS via stacks, which lie 4.47 to 6.37 um up each row as seen from this copy.
ROW_GATE = 0.0
ROW_OUT = 4.0
JOG_X = snap(-design.PITCH_X - 4.4)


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
ACTIV_OFFSET = 0.25
STRIP_MARGIN = 0.1
RAIL_GAP = 0.1
M1_SPACE = 0.2


@dataclass(frozen=True)
class Inverter:
    """An NMOS and a PMOS side by side, their vertical fingers standing on one poly bar.

    The bar runs below both Activ and is contacted under every finger. Sources rise to a Metal1
    rail above each device and the drains are joined on Metal2."""

    nmos: Mos
    pmos: Mos
    gap: float = 0.8
    rail: float = 0.35

    def __post_init__(self):
        if self.nmos.length != self.pmos.length:
            raise ValueError("the gate bar joins fingers of one length")
        if self.gap < RULES["NW.c"] + RULES["NW.d"] - 1e-9:
            raise ValueError(f"gap {self.gap} leaves no room for the NWell edge")

    @property
    def top(self):
        """Top of the higher rail, above the gate line."""
        return snap(ACTIV_OFFSET + max(self.nmos.width, self.pmos.width) + RAIL_GAP + self.rail)

    @property
    def step(self):
        """Gate line to gate line when another inverter sits right above."""
        return snap(self.top + M1_SPACE + STRAP_HALF)


def inverter(n_width, p_width, n_fingers, p_fingers, rail=0.35):
    devices = []
    for kind, width, fingers in (("nmos", n_width, n_fingers), ("pmos", p_width, p_fingers)):
        finger = snap(width / fingers)
        if abs(finger * fingers - width) > 1e-6:
            raise ValueError(f"{width} um of {kind} does not split into {fingers} fingers on the grid")
        devices.append(Mos(kind, finger, design.SLICE_L, fingers))
    return Inverter(*devices, rail=rail)


# Fingers are as tall as the rows and the column allow (the trunk's are 10 and 10.5 um), because
# Magic extracts every finger as a transistor of its own and the duty bench simulates two trees.
COLUMN_FINGER = 10.5
ROW_FINGER = 7.5


def stage(n_width, p_width, tallest, rail=0.8):
    """An inverter in as few fingers as its height allows."""
    return inverter(n_width, p_width, math.ceil(n_width / tallest - 1e-9), math.ceil(p_width / tallest - 1e-9), rail)


# The taper stages get short fingers, because both must fit between row 0's gate line and the
# input stage when the trunk sits as high as the root allows.
RECEIVER_INVERTER = inverter(design.TREE_RECEIVER_N_W, design.TREE_RECEIVER_P_W, 4, 5)
PREDRIVER_INVERTER = inverter(design.TREE_PREDRIVER_N_W, design.TREE_PREDRIVER_P_W, 5, 10)
INPUT_INVERTER = stage(design.TREE_INPUT_N_W, design.TREE_INPUT_P_W, COLUMN_FINGER)
FIRST_INVERTER = stage(design.TREE_FIRST_N_W, design.TREE_FIRST_P_W, COLUMN_FINGER)
TRUNK_INVERTER = stage(design.TREE_TRUNK_N_W, design.TREE_TRUNK_P_W, COLUMN_FINGER)
ROW_INVERTER = stage(design.TREE_ROW_N_W, design.TREE_ROW_P_W, ROW_FINGER, rail=0.35)
STAGES = (RECEIVER_INVERTER, PREDRIVER_INVERTER, INPUT_INVERTER, FIRST_INVERTER, TRUNK_INVERTER)


@dataclass
class Placed:
    """Where a drawn inverter's gate via, drains and rails ended up, um in the cell."""

    gate: tuple
    out_y: float
    reach: tuple
    drains: list
    rails: dict
    activ: dict
    bottom: float
    top: float


def draw_inverter(cell, layout, inverter, x, y, gate_x, out_y=None, nmos_side="left"):
    """Draw an inverter whose N-P gap is centred on x and whose gate bar runs along y.

    The gate via sits at gate_x on the bar. The drains are joined at out_y, by default as high
    up the drain strips as a via goes."""
    n, p = inverter.nmos, inverter.pmos
    half = inverter.gap / 2
    bottom = snap(y + ACTIV_OFFSET)
    if nmos_side == "left":
        lefts = {"n": snap(x - half - n.span), "p": snap(x + half)}
    elif nmos_side == "right":
        lefts = {"n": snap(x + half), "p": snap(x - half - p.span)}
    else:
        raise ValueError(f"nmos_side is left or right, not {nmos_side!r}")

    # devices
    shapes = {}
    for key, mos in (("n", n), ("p", p)):
        ends = (snap(y - GATE_HALF), snap(bottom + mos.width + RULES["Gat.c"]))
        shapes[key] = draw_mos(cell, layout, mos, lefts[key], bottom, margins=(STRIP_MARGIN, STRIP_MARGIN),
                               gate_ends=ends)

    # gate bar, contacted under every finger
    centres = sorted(snap((left + right) / 2) for found in shapes.values() for left, right in found.gates)
    box(cell, layout, "GatPoly", centres[0] - GATE_HALF, y - GATE_HALF, centres[-1] + GATE_HALF, y + GATE_HALF)
    size = RULES["Cnt.a"] / 2
    for centre in centres:
        box(cell, layout, "Cont", centre - size, y - size, centre + size, y + size)
    end = size + RULES["M1.c1"]
    strap_left = min(centres[0] - end, gate_x - CAP)
    strap_right = max(centres[-1] + end, gate_x + CAP)
    box(cell, layout, "Metal1", strap_left, y - STRAP_HALF, strap_right, y + STRAP_HALF)
    _cut(cell, layout, "Via1", gate_x, y)
    _pad(cell, layout, "Metal2", gate_x, y)

    # sources up to the rails
    rails = {}
    for key, mos in (("n", n), ("p", p)):
        found = shapes[key]
        rail_bottom = snap(bottom + mos.width + RAIL_GAP)
        rail_top = snap(rail_bottom + inverter.rail)
        sources = [found.strips[index] for index in range(0, mos.fingers + 1, 2)]
        for x1, _, x2, y2 in sources:
            box(cell, layout, "Metal1", x1, y2 - 0.1, x2, rail_bottom + 0.1)
        rails[key] = (sources[0][0], rail_bottom, sources[-1][2], rail_top)
        box(cell, layout, "Metal1", *rails[key])

    # drains on Metal2
    strips = [shapes[key].strips[index] for key, mos in (("n", n), ("p", p)) for index in range(1, mos.fingers + 1, 2)]
    reach = snap(CUT / 2 + RULES["V1.c1"])
    low = max(strip[1] for strip in strips) + reach
    high = min(strip[3] for strip in strips) - reach
    out_y = snap(high) if out_y is None else out_y
    if not low - 1e-9 <= out_y <= high + 1e-9:
        raise ValueError(f"the drains are joined at {out_y}, off their strips ({low:.3f} to {high:.3f})")
    drains = sorted(snap((x1 + x2) / 2) for x1, _, x2, _ in strips)
    for drain in drains:
        _cut(cell, layout, "Via1", drain, out_y)
    box(cell, layout, "Metal2", drains[0] - CAP, out_y - SIDE, drains[-1] + CAP, out_y + SIDE)
    return Placed(gate=(gate_x, y), out_y=out_y, reach=(snap(low), snap(high)), drains=drains, rails=rails,
                  activ={key: found.activ for key, found in shapes.items()},
                  bottom=snap(y - STRAP_HALF), top=snap(y + inverter.top))


# Buffer column

@dataclass(frozen=True)
class Column:
    """x positions of the buffer column, right to left."""

    ring_right: float
    tap: float            # row output vias
    rows: float           # centre of the row inverters' N-P gap
    row_gate: float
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
    row = ROW_INVERTER
    n_right = snap(ring_right - RING - BLOCK_GAP - TAP_ROOM)
    tap = snap(n_right + TAP_ROOM / 2)
    rows = snap(n_right - row.nmos.span - row.gap / 2)
    p_left = snap(rows - row.gap / 2 - row.pmos.span)
    row_gate = snap(p_left - 0.1)
    x3 = snap(row_gate - LANE)
    lanes = (x3, snap(x3 - LANE), snap(x3 - 2 * LANE))
    spine_right = snap(lanes[2] - 0.5)
    spine = (snap(spine_right - SPINE), spine_right)
    stages = snap(spine[0] - BLOCK_GAP - max(stage.pmos.span for stage in STAGES) - TRUNK_INVERTER.gap / 2)
    n_left = min(snap(stages - stage.gap / 2 - stage.nmos.span) for stage in STAGES)
    ring_left = snap(n_left - BLOCK_GAP - RING)
    return Column(ring_right, tap, rows, row_gate, lanes, spine, stages, ring_left)


def row_gate_y(row):
    return snap(row * design.PITCH_Y + ROW_GATE)


def row_outputs():
    """Where each row inverter's output steps up to its feed (a Via2 centre), row 0 first."""
    x = column_plan().tap
    return [(x, snap(row * design.PITCH_Y + ROW_OUT)) for row in range(design.ROWS)]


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


def drain_floor(inverter):
    """Height of the lowest drain join above the inverter's gate line."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    placed = draw_inverter(layout.create_cell("scratch"), layout, inverter, 0.0, 0.0, 0.0)
    return snap(placed.reach[0])


def stage_gates():
    """Gate lines of the column's stages, in STAGES order.

    The trunk's drains are joined at the root's height as low on their strips as a via goes,
    and every other stage is stacked below the one it drives."""
    gates = [snap(root_y() - drain_floor(TRUNK_INVERTER))]
    for below in reversed(STAGES[:-1]):
        gates.insert(0, snap(gates[0] - below.step))
    if gates[0] < row_gate_y(0) - 1e-9:
        raise AssertionError(f"the receiver's gate line at {gates[0]} falls below row 0's")
    return gates


def input_point():
    """The centre of the IN pin's outer edge, where the tuner's route lands."""
    return column_plan().ring_left, stage_gates()[0]


def draw_buffers(cell, layout, plan):
    """Draw the buffer column; returns the output tap (Via2 centre) of every row inverter."""
    x3, x2, x1 = plan.lanes
    spine_left, spine_right = plan.spine
    ring_inner_right = snap(plan.ring_right - RING)
    ring_inner_left = snap(plan.ring_left + RING)

    # row inverters, outputs to the feed taps
    taps = row_outputs()
    rows = []
    for row, (tap_x, tap_y) in enumerate(taps):
        placed = draw_inverter(cell, layout, ROW_INVERTER, plan.rows, row_gate_y(row), plan.row_gate,
                               out_y=tap_y, nmos_side="right")
        box(cell, layout, "Metal2", placed.drains[-1], tap_y - SIDE, tap_x + CAP, tap_y + SIDE)
        _cut(cell, layout, "Via2", tap_x, tap_y)
        rows.append(placed)

    # trunk to row inputs: pairs, pairs of pairs, halves
    for placed in rows:
        _m2(cell, layout, x3, placed.gate[1], placed.gate[0], placed.gate[1])
    nodes = [placed.gate[1] for placed in rows]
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

    # taper, input and first stages stacked under the trunk
    stages = []
    for inverter, gate_y in zip(STAGES, stage_gates()):
        out_y = root if inverter is TRUNK_INVERTER else None
        stages.append(draw_inverter(cell, layout, inverter, plan.stages, gate_y, plan.stages, out_y=out_y))
    entry, trunk = stages[0], stages[-1]

    # each stage's output up to the next gate, trunk output to the root
    for driver, load in zip(stages, stages[1:]):
        _m2(cell, layout, plan.stages, driver.out_y, plan.stages, load.gate[1])
    box(cell, layout, "Metal2", trunk.drains[-1], root - SIDE, x1 + WIRE_HALF, root + SIDE)

    # IN at the outer edge
    box(cell, layout, "Metal2", plan.ring_left, entry.gate[1] - WIRE_HALF, plan.stages, entry.gate[1] + WIRE_HALF)
    pin(cell, layout, "Metal2", "IN", plan.ring_left, entry.gate[1] - WIRE_HALF, plan.ring_left + 0.4,
        entry.gate[1] + WIRE_HALF)

    # supplies: NMOS rails out to the ring, PMOS rails in to the spine
    for placed in rows:
        _, low, right, high = placed.rails["n"]
        box(cell, layout, "Metal1", right, low, ring_inner_right + 0.1, high)
        left, low, _, high = placed.rails["p"]
        box(cell, layout, "Metal1", spine_right - 0.1, low, left, high)
    for placed in stages:
        left, low, _, high = placed.rails["n"]
        box(cell, layout, "Metal1", ring_inner_left - 0.1, low, left, high)
        _, low, right, high = placed.rails["p"]
        box(cell, layout, "Metal1", right, low, spine_left + 0.1, high)

    # one NWell over every PMOS and the spine, which is its tie
    pmos = [placed.activ["p"] for placed in rows + stages]
    well = (snap(min(activ[0] for activ in pmos) - RULES["NW.c"]), snap(min(activ[1] for activ in pmos) - RULES["NW.c"]),
            snap(max(activ[2] for activ in pmos) + RULES["NW.c"]), snap(max(activ[3] for activ in pmos) + RULES["NW.c"]))
    box(cell, layout, "NWell", *well)
    tie = (snap(spine_left + 0.2), snap(well[1] + RULES["NW.e"] + 0.06), snap(spine_right - 0.2),
           snap(well[3] - RULES["NW.e"] - 0.06))
    tap(cell, layout, "n", *tie, well=False)
    rails = [placed.rails["p"] for placed in rows + stages]
    box(cell, layout, "Metal1", spine_left, min(tie[1], min(rail[1] for rail in rails)), spine_right,
        max(tie[3], max(rail[3] for rail in rails)))
    pin(cell, layout, "Metal1", "VDD", spine_left, snap(root - 1.0), spine_right, snap(root + 1.0))

    # substrate ring round the column
    blocks = rows + stages
    inner = (ring_inner_left, snap(min(min(b.bottom for b in blocks), well[1]) - BLOCK_GAP), ring_inner_right,
             snap(max(max(b.top for b in blocks), well[3]) + BLOCK_GAP))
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
