"""The LO tree: its schematic, its fingers, its leaves, the turned copy for half B, and equal branches."""

import heapq
import math
import re
from collections import defaultdict

import klayout.db as db
import pytest

from alfscpaprims import centroid, lo_tree, tech
from alfscpaprims.devices import box
from alfscpaprims import design
from alfscpaprims.switch_slice import draw_switch_slice
from tests.test_schematic import ROOT, match_mos, netlisted, spice_number, subckt_devices

ROWS = [f"LEAF{8 * row}" for row in range(design.ROWS)]
PORTS = ["IN", *ROWS, "VDD", "VSS"]

# model, drain, gate, source, bulk, total width in um, fingers
DEVICES = [
    ("sg13_lv_nmos", "receiver", "IN", "VSS", "VSS", design.TREE_RECEIVER_N_W, 4),
    ("sg13_lv_pmos", "receiver", "IN", "VDD", "VDD", design.TREE_RECEIVER_P_W, 5),
    ("sg13_lv_nmos", "predriver", "receiver", "VSS", "VSS", design.TREE_PREDRIVER_N_W, 5),
    ("sg13_lv_pmos", "predriver", "receiver", "VDD", "VDD", design.TREE_PREDRIVER_P_W, 10),
    ("sg13_lv_nmos", "input", "predriver", "VSS", "VSS", design.TREE_INPUT_N_W, 2),
    ("sg13_lv_pmos", "input", "predriver", "VDD", "VDD", design.TREE_INPUT_P_W, 4),
    ("sg13_lv_nmos", "first", "input", "VSS", "VSS", design.TREE_FIRST_N_W, 4),
    ("sg13_lv_pmos", "first", "input", "VDD", "VDD", design.TREE_FIRST_P_W, 9),
    ("sg13_lv_nmos", "trunk", "first", "VSS", "VSS", design.TREE_TRUNK_N_W, 8),
    ("sg13_lv_pmos", "trunk", "first", "VDD", "VDD", design.TREE_TRUNK_P_W, 18),
] + [device for row in ROWS for device in (
    ("sg13_lv_nmos", row, "trunk", "VSS", "VSS", design.TREE_ROW_N_W, 3),
    ("sg13_lv_pmos", row, "trunk", "VDD", "VDD", design.TREE_ROW_P_W, 7),
)]

# Magic extracts every finger as a transistor of its own, and the duty bench runs two trees.
# The taper's short fingers took it from 110 to 135, and the wider row inverters to 150.
TRANSISTOR_BUDGET = 150


def tree_problems(text):
    """Ways the netlist differs from the design point's lo_tree, an empty list when it matches."""
    problems = []
    devices = subckt_devices(text, "lo_tree", PORTS, problems)
    if devices is None:
        return problems
    return match_mos(devices, DEVICES, "tree", design.SLICE_L, problems)


def reference_netlist():
    lines = [".subckt lo_tree " + " ".join(PORTS)]
    for index, (model, drain, gate, source, bulk, width, fingers) in enumerate(DEVICES):
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={width}u l={design.SLICE_L}u ng={fingers} m=1")
    return "\n".join(lines + [".ends"]) + "\n"


# Wire lengths from drawn shapes

CONNECTS = {"Metal2": ("Via1", "Via2"), "Metal3": ("Via2",)}
PAD = 0.3


def drawn_boxes(layout, cell, name):
    return [polygon.bbox() for polygon in tech.flat_region(layout, cell, name).each()]


def wire_graph(layout, cell):
    """Nodes at cut centres and at crossings of same-layer wires; edges along each wire, in um.

    Pads (shorter than PAD both ways) carry no edge, so that the length runs along centrelines."""
    cuts = {name: [(shape.center().x, shape.center().y) for shape in drawn_boxes(layout, cell, name)]
            for name in ("Via1", "Via2")}
    edges = defaultdict(dict)
    for metal, vias in CONNECTS.items():
        wires = [shape for shape in drawn_boxes(layout, cell, metal) if max(shape.width(), shape.height()) >= tech.um(PAD)]
        crossings = defaultdict(list)
        for one in wires:
            for other in wires:
                if one.width() > one.height() and other.height() > other.width() and one.overlaps(other):
                    point = (other.center().x, one.center().y)
                    if one.contains(db.Point(*point)) and other.contains(db.Point(*point)):
                        crossings[id(one)].append(point)
                        crossings[id(other)].append(point)
        for wire in wires:
            axis = 0 if wire.width() > wire.height() else 1
            points = [point for via in vias for point in cuts[via] if wire.contains(db.Point(*point))]
            points = sorted(set(points + crossings[id(wire)]), key=lambda point: point[axis])
            for first, second in zip(points, points[1:]):
                length = (abs(first[0] - second[0]) + abs(first[1] - second[1])) * tech.DBU
                edges[first][second] = edges[second][first] = length
    return edges


def distances(edges, start):
    found = {start: 0.0}
    waiting = [(0.0, start)]
    while waiting:
        length, node = heapq.heappop(waiting)
        if length > found[node]:
            continue
        for neighbour, step in edges[node].items():
            if length + step < found.get(neighbour, math.inf):
                found[neighbour] = length + step
                heapq.heappush(waiting, (length + step, neighbour))
    return found


def node(point):
    return (tech.um(point[0]), tech.um(point[1]))


def leaf_lengths(layout, cell):
    """{leaf index: wire length from its row inverter's output} and the rows each leaf is reached from."""
    edges = wire_graph(layout, cell)
    leaves = [node(point) for point in lo_tree.leaf_points()]
    lengths, reached = {}, defaultdict(set)
    for row, start in enumerate(lo_tree.row_outputs()):
        if node(start) not in edges:
            raise ValueError(f"row {row}: no drawn wire starts at its output {start}")
        found = distances(edges, node(start))
        for index, leaf in enumerate(leaves):
            if leaf in found:
                lengths[index] = found[leaf]
                reached[index].add(row)
    missing = [index for index in range(len(leaves)) if index not in lengths]
    if missing:
        raise ValueError(f"leaves {missing} are reached from no row output")
    return lengths, reached


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, lo_tree.draw_lo_tree(layout)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlisted(tmp_path_factory, "lo_tree")


def half_of_site(sites, point):
    column = (point[0] - lo_tree.LEAF_X) / design.PITCH_X
    row = (point[1] - design.SLICE_Y - lo_tree.lo_y()) / design.PITCH_Y
    assert column == pytest.approx(round(column), abs=1e-9) and row == pytest.approx(round(row), abs=1e-9)
    return sites[(round(column), round(row))], (round(column), round(row))


# Schematic

def test_netlist_matches_design(netlist):
    assert tree_problems(netlist) == []


def test_symbol_pin_order():
    symbol = (ROOT / "xschem" / "lo_tree.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+) ", symbol, re.MULTILINE) == PORTS


def test_reference_netlist_passes():
    assert tree_problems(reference_netlist()) == []


@pytest.mark.parametrize("old, new", [
    (f"w={design.TREE_TRUNK_N_W}u", f"w={design.TREE_TRUNK_N_W * 1.001}u"),
    (f"w={design.TREE_TRUNK_P_W}u", f"w={design.TREE_TRUNK_P_W * 0.999}u"),
    (f"w={design.TREE_INPUT_N_W}u", f"w={design.TREE_INPUT_N_W * 1.001}u"),
    (f"w={design.TREE_RECEIVER_P_W}u", f"w={design.TREE_RECEIVER_P_W * 0.999}u"),
    (f"w={design.TREE_PREDRIVER_N_W}u", f"w={design.TREE_PREDRIVER_N_W * 1.001}u"),
    ("input predriver VSS VSS", "input IN VSS VSS"),
    ("predriver receiver VDD VDD", "predriver IN VDD VDD"),
    ("receiver IN VSS VSS", "receiver predriver VSS VSS"),
    ("ng=8 m=1", "ng=7 m=1"),
    ("ng=8 m=1", "ng=8 m=2"),
    (f"l={design.SLICE_L}u ng=8", f"l={design.SLICE_L * 1.01}u ng=8"),
    ("LEAF0 trunk VSS VSS", "LEAF8 trunk VSS VSS"),
    ("trunk first VDD VDD sg13_lv_pmos", "trunk first VDD VDD sg13_lv_nmos"),
    ("first input VSS VSS", "first IN VSS VSS"),
    ("XM3 ", "XM2 "),
    ("ng=8 m=1", "ng=8"),
    ("ng=8 m=1", "ng=eight m=1"),
    ("LEAF0 LEAF8", "LEAF8 LEAF0"),
])
def test_bad_device_or_port_is_caught(old, new):
    text = reference_netlist()
    assert old in text
    assert tree_problems(text.replace(old, new, 1)) != []


@pytest.mark.parametrize("text", [
    "",
    reference_netlist().replace(".ends", ""),
    reference_netlist() + reference_netlist(),
    "\n".join(line for line in reference_netlist().splitlines() if not line.startswith("XM5 ")),
    "\n".join(line for line in reference_netlist().splitlines() if not line.startswith(("XM0 ", "XM1 "))),
    "\n".join(line for line in reference_netlist().splitlines() if not line.startswith(("XM2 ", "XM3 "))),
    reference_netlist().replace(".ends", "XM99 LEAF0 trunk VSS VSS sg13_lv_nmos w=14.0u l=0.13u ng=2 m=1\n.ends"),
])
def test_missing_or_garbled_netlist_is_caught(text):
    assert tree_problems(text) != []


def test_finger_total_is_within_the_budget():
    assert sum(device[-1] for device in DEVICES) <= TRANSISTOR_BUDGET


# Fingers

def channel_count(layout, cell):
    """Gate channels drawn in the cell, one per finger."""
    channels = tech.flat_region(layout, cell, "GatPoly") & tech.flat_region(layout, cell, "Activ")
    return channels.merged().count()


def test_drawn_fingers_match_the_schematic(drawn):
    assert channel_count(*drawn) == sum(device[-1] for device in DEVICES)


def test_channels_of_a_hand_drawn_device():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("fingers")
    box(cell, layout, "Activ", 0, 0, 2, 1)
    for x in (0.5, 1.2, 3.0):
        box(cell, layout, "GatPoly", x, -0.2, x + 0.13, 1.2)
    assert channel_count(layout, cell) == 2
    assert channel_count(layout, layout.create_cell("empty")) == 0


# Taper and IN

def test_stages_stack_from_row_zero_to_the_root():
    gates = lo_tree.stage_gates()
    assert len(gates) == len(lo_tree.STAGES) == 5
    for below, (low, high) in zip(lo_tree.STAGES, zip(gates, gates[1:])):
        assert high - low == pytest.approx(below.step, abs=1e-9)
    assert gates[0] >= lo_tree.row_gate_y(0) - 1e-9
    assert gates[-1] + lo_tree.drain_floor(lo_tree.TRUNK_INVERTER) == pytest.approx(lo_tree.root_y(), abs=1e-9)


@pytest.mark.parametrize("past, fails", [(0.0, False), (0.01, True)])
def test_a_taper_below_row_zero_is_caught(monkeypatch, past, fails):
    room = lo_tree.stage_gates()[0] - lo_tree.row_gate_y(0)
    root = lo_tree.root_y()
    monkeypatch.setattr(lo_tree, "root_y", lambda: root - room - past)
    if fails:
        with pytest.raises(AssertionError, match="below row 0"):
            lo_tree.stage_gates()
    else:
        assert lo_tree.stage_gates()[0] == pytest.approx(lo_tree.row_gate_y(0), abs=1e-9)


def test_in_pin_is_where_the_route_lands(drawn):
    layout, cell = drawn
    x, y = lo_tree.input_point()
    texts = [shape.text for shape in cell.shapes(tech.layer(layout, "Metal2.pin")).each()
             if shape.is_text() and shape.text_string == "IN"]
    assert len(texts) == 1
    boxes = [shape.box for shape in cell.shapes(tech.layer(layout, "Metal2.pin")).each()
             if shape.is_box() and shape.box.contains(db.Point(texts[0].x, texts[0].y))]
    assert len(boxes) == 1
    pin_box = boxes[0].to_dtype(tech.DBU)
    assert pin_box.left == pytest.approx(x) and pin_box.center().y == pytest.approx(y)
    assert y == pytest.approx(lo_tree.stage_gates()[0])


# Leaves

def test_leaves_are_half_a_in_order():
    sites = lo_tree.default_sites()
    points = lo_tree.leaf_points()
    positions = [half_of_site(sites, point)[1] for point in points]
    assert positions == sorted(((c, r) for (c, r), site in sites.items() if site.half == "A"), key=lambda p: (p[1], p[0]))
    assert len(points) == 64 and positions[0] == (0, 0) and sites[(0, 0)].bit == centroid.PROBE
    # over the NAND's first source column, 0.46 um into the slice
    assert points[0] == pytest.approx((design.SLICE_X + 0.46, design.SLICE_Y + lo_tree.lo_y()))


def test_lo_height_comes_from_the_slice():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw_switch_slice(layout)
    iterator = cell.begin_shapes_rec(tech.layer(layout, "Metal1.pin"))
    found = []
    while not iterator.at_end():
        if iterator.shape().is_text() and iterator.shape().text_string == "LO":
            found.append(iterator.shape().text.y * tech.DBU)
        iterator.next()
    assert found == [pytest.approx(lo_tree.lo_y())]


def test_leaf_pins_cover_the_slice_lo_pin(drawn):
    layout, cell = drawn
    left, bottom, right, top = lo_tree.lo_pin()
    pins = {}
    for shape in cell.shapes(tech.layer(layout, "Metal1.pin")).each():
        if shape.is_text() and shape.text_string.startswith("LEAF"):
            pins[shape.text_string] = (shape.text.x * tech.DBU, shape.text.y * tech.DBU)
    assert pins == {f"LEAF{index}": pytest.approx(point) for index, point in enumerate(lo_tree.leaf_points())}
    metal = tech.flat_region(layout, cell, "Metal1")
    for index, (x, y) in enumerate(lo_tree.leaf_points()):
        slice_x = x - lo_tree.X_V
        lo = db.DBox(slice_x + left, y - (top - bottom) / 2, slice_x + right, y + (top - bottom) / 2)
        assert (db.Region(lo.to_itype(tech.DBU)) - metal).is_empty(), f"LEAF{index}"


def test_nothing_below_the_lo_line_and_no_upper_metal(drawn):
    layout, cell = drawn
    core = db.Box(0, 0, tech.um(design.COLUMNS * design.PITCH_X), tech.um(design.ROWS * design.PITCH_Y))
    for name in ("Metal1", "Metal2", "Metal3", "Via1", "Via2"):
        for shape in drawn_boxes(layout, cell, name):
            if core.contains(shape.center()):
                row = shape.center().y // tech.um(design.PITCH_Y)
                assert shape.bottom >= tech.um(lo_tree.leaf_y(row) - lo_tree.STUB_HALF), (name, shape)
    for name in ("Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopMetal2"):
        assert tech.flat_region(layout, cell, name).is_empty(), name


# Half B

def test_b_placement_lands_on_half_b():
    sites = lo_tree.default_sites()
    turn = lo_tree.b_placement()
    left, bottom, right, top = lo_tree.lo_pin()
    for index, (x, y) in enumerate(lo_tree.leaf_points()):
        point = turn * db.DPoint(x, y)
        site, position = half_of_site(sites, (point.x, point.y))
        assert site.half == "B", position
        if index == 0:
            assert position == (design.COLUMNS - 1, design.ROWS - 1) and site.bit == centroid.PROBE
        stub = turn * db.DBox(x + lo_tree.STUB[0], y - lo_tree.STUB_HALF, x + lo_tree.STUB[1], y + lo_tree.STUB_HALF)
        slice_x = position[0] * design.PITCH_X + design.SLICE_X
        slice_y = position[1] * design.PITCH_Y + design.SLICE_Y
        assert db.DBox(slice_x + left, slice_y + bottom, slice_x + right, slice_y + top).inside(stub.enlarged(1e-6, 1e-6)), index


# Branch lengths

def test_branches_are_equal_in_each_row(drawn):
    lengths, reached = leaf_lengths(*drawn)
    assert all(rows == {index // 8} for index, rows in reached.items())
    by_row = [[lengths[8 * row + leaf] for leaf in range(8)] for row in range(design.ROWS)]
    for row, values in enumerate(by_row):
        assert max(values) - min(values) < 1e-6, (row, values)
    assert max(lengths.values()) - min(lengths.values()) == pytest.approx(design.PITCH_X, abs=1e-6)
    for row in range(0, design.ROWS, 2):
        assert by_row[row][0] - by_row[row + 1][0] == pytest.approx(design.PITCH_X, abs=1e-6)
        assert by_row[row][0] == pytest.approx(by_row[0][0], abs=1e-6)


def gate_lengths(layout, cell):
    """{row: wire length from the trunk's root to the row inverter's gate via}."""
    plan = lo_tree.column_plan()
    root = node((plan.lanes[2], lo_tree.root_y()))
    edges = wire_graph(layout, cell)
    if root not in edges:
        raise ValueError(f"no drawn wire meets the root {root}")
    found = distances(edges, root)
    gates = {row: node((plan.row_gate, lo_tree.row_gate_y(row))) for row in range(design.ROWS)}
    missing = [row for row, gate in gates.items() if gate not in found]
    if missing:
        raise ValueError(f"rows {missing} are not reached from the root")
    return {row: found[gate] for row, gate in gates.items()}


def test_trunk_reaches_every_row_by_equal_lengths(drawn):
    lengths = gate_lengths(*drawn)
    assert len(lengths) == design.ROWS
    assert max(lengths.values()) - min(lengths.values()) < 1e-6, lengths


def without_metal2(layout, cell, dropped):
    """A copy of the cell's Metal2, Metal3 and cuts, less one Metal2 box."""
    copy_layout = db.Layout()
    copy_layout.dbu = tech.DBU
    copy = copy_layout.create_cell("broken")
    for name in ("Metal2", "Metal3", "Via1", "Via2"):
        for shape in cell.shapes(tech.layer(layout, name)).each():
            if not (name == "Metal2" and shape.bbox() == dropped):
                copy.shapes(tech.layer(copy_layout, name)).insert(shape.bbox())
    return copy_layout, copy


def test_a_missing_row_input_is_caught(drawn):
    layout, cell = drawn
    plan = lo_tree.column_plan()
    y = lo_tree.row_gate_y(6)
    stub = db.DBox(plan.lanes[0] - lo_tree.WIRE_HALF, y - lo_tree.WIRE_HALF,
                   plan.row_gate + lo_tree.WIRE_HALF, y + lo_tree.WIRE_HALF).to_itype(tech.DBU)
    with pytest.raises(ValueError, match=r"rows \[6\]"):
        gate_lengths(*without_metal2(layout, cell, stub))


def small_tree(break_at=None):
    """Two Via2 joined by a 1 um Metal3 run and a 2 um Metal2 riser down to a Via1, drawn by hand."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("small")
    for via, x, y in (("Via2", 0, 0), ("Via2", 1, 0), ("Via1", 1, -2)):
        box(cell, layout, via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, layout, "Metal3", -0.145, -0.1, 1.145, 0.1)
    box(cell, layout, "Metal2", 0.9, -2.1, 1.1, 0.1 if break_at is None else break_at)
    return layout, cell


def test_lengths_of_a_hand_drawn_tree():
    layout, cell = small_tree()
    found = distances(wire_graph(layout, cell), (0, 0))
    assert found[(1000, -2000)] == pytest.approx(3.0)
    layout, cell = small_tree(break_at=-1.0)
    assert (1000, -2000) not in distances(wire_graph(layout, cell), (0, 0))


def test_a_missing_riser_is_caught(drawn):
    layout, cell = drawn
    x, y = lo_tree.leaf_points()[5]
    riser = db.DBox(x - 0.1, y - 0.1, x + 0.1, y + lo_tree.TRACK_STEP + 0.1).to_itype(tech.DBU)
    with pytest.raises(ValueError, match=r"leaves \[5\]"):
        leaf_lengths(*without_metal2(layout, cell, riser))


# Bad maps

def with_half(sites, position, half):
    changed = dict(sites)
    changed[position] = centroid.Site(half, sites[position].bit, sites[position].index)
    return changed


@pytest.mark.parametrize("change", [
    lambda sites: with_half(sites, (2, 0), "B"),
    lambda sites: with_half(sites, (1, 0), "A"),
    lambda sites: with_half(with_half(sites, (2, 0), "B"), (3, 0), "A"),
    lambda sites: with_half(with_half(sites, (2, 0), "B"), (2, 1), "A"),
])
def test_bad_map_raises(change):
    sites = change(lo_tree.default_sites())
    with pytest.raises(ValueError):
        lo_tree.leaf_points(sites)
        lo_tree.b_placement(sites)
    layout = db.Layout()
    with pytest.raises(ValueError):
        lo_tree.draw_lo_tree(layout, sites=sites)


def test_b_placement_needs_the_other_half_opposite():
    sites = lo_tree.default_sites()
    # row 0 takes the odd rows' pattern, a valid tree whose sites no longer turn onto half B
    for column in range(design.COLUMNS):
        sites = with_half(sites, (column, 0), "B" if sites[(column, 0)].half == "A" else "A")
    assert len(lo_tree.leaf_points(sites)) == 64
    with pytest.raises(ValueError, match="not of the other half"):
        lo_tree.b_placement(sites)
