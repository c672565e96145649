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
    ("sg13_lv_nmos", "receiver", "IN", "VSS", "VSS", design.TREE_RECEIVER_N_W, 1),
    ("sg13_lv_pmos", "receiver", "IN", "VDD", "VDD", design.TREE_RECEIVER_P_W, 1),
    ("sg13_lv_nmos", "predriver", "receiver", "VSS", "VSS", design.TREE_PREDRIVER_N_W, 1),
    ("sg13_lv_pmos", "predriver", "receiver", "VDD", "VDD", design.TREE_PREDRIVER_P_W, 2),
    ("sg13_lv_nmos", "input", "predriver", "VSS", "VSS", design.TREE_INPUT_N_W, 2),
    ("sg13_lv_pmos", "input", "predriver", "VDD", "VDD", design.TREE_INPUT_P_W, 3),
    ("sg13_lv_nmos", "first", "input", "VSS", "VSS", design.TREE_FIRST_N_W, 2),
    ("sg13_lv_pmos", "first", "input", "VDD", "VDD", design.TREE_FIRST_P_W, 9),
    ("sg13_lv_nmos", "trunk", "first", "VSS", "VSS", design.TREE_TRUNK_N_W, 4),
    ("sg13_lv_pmos", "trunk", "first", "VDD", "VDD", design.TREE_TRUNK_P_W, 15),
] + [device for row in ROWS for device in (
    ("sg13_lv_nmos", row, "trunk", "VSS", "VSS", design.TREE_ROW_N_W, 2),
    ("sg13_lv_pmos", row, "trunk", "VDD", "VDD", design.TREE_ROW_P_W, 4),
)]

# Magic extracts every finger as a transistor of its own, and the duty bench runs two trees.
# Fingers of 10.5 um or less made 149. NMOS fingers of up to 20 um, PMOS fingers of up to
# 12.6 um and the row inverters laid on their sides make 88.
TRANSISTOR_BUDGET = 88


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
    ("ng=9 m=1", "ng=8 m=1"),
    ("ng=9 m=1", "ng=9 m=2"),
    (f"l={design.SLICE_L}u ng=9", f"l={design.SLICE_L * 1.01}u ng=9"),
    ("LEAF0 trunk VSS VSS", "LEAF8 trunk VSS VSS"),
    ("trunk first VDD VDD sg13_lv_pmos", "trunk first VDD VDD sg13_lv_nmos"),
    ("first input VSS VSS", "first IN VSS VSS"),
    ("XM3 ", "XM2 "),
    ("ng=9 m=1", "ng=9"),
    ("ng=9 m=1", "ng=nine m=1"),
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

def channels(layout, cell):
    """Gate channels drawn in the cell as boxes, one per finger."""
    found = tech.flat_region(layout, cell, "GatPoly") & tech.flat_region(layout, cell, "Activ")
    return [polygon.bbox() for polygon in found.merged().each()]


def channel_count(layout, cell):
    return len(channels(layout, cell))


def finger_widths(layout, cell):
    """Long sides of the drawn channels in um, sorted."""
    return sorted(round(max(channel.width(), channel.height()) * tech.DBU, 3) for channel in channels(layout, cell))


def fed_ends(layout, cell, reach=10.0):
    """(channel, number of its two ends whose poly carries a contact in line with it).

    Only the poly joined to the channel's end counts, so that the next device's bar is not taken
    for this one's."""
    poly = tech.flat_region(layout, cell, "GatPoly")
    contacts = tech.flat_region(layout, cell, "Cont") & poly
    grow = tech.um(reach)
    found = []
    for channel in channels(layout, cell):
        if channel.height() > channel.width():
            ends = (db.Box(channel.left, channel.top, channel.right, channel.top + grow),
                    db.Box(channel.left, channel.bottom - grow, channel.right, channel.bottom))
        else:
            ends = (db.Box(channel.right, channel.bottom, channel.right + grow, channel.top),
                    db.Box(channel.left - grow, channel.bottom, channel.left, channel.top))
        joined = [(poly & db.Region(end)).merged().interacting(db.Region(channel.enlarged(1, 1))) for end in ends]
        found.append((channel, sum(not (contacts & piece).is_empty() for piece in joined)))
    return found


def test_drawn_fingers_match_the_schematic(drawn):
    assert channel_count(*drawn) == sum(device[-1] for device in DEVICES)
    expected = sorted(round(width / fingers, 3) for *_, width, fingers in DEVICES for _ in range(fingers))
    assert finger_widths(*drawn) == expected


def test_row_inverters_lie_on_their_sides(drawn):
    lying = [channel for channel in channels(*drawn) if channel.width() > channel.height()]
    row_fingers = sum(device[-1] for device in DEVICES if device[1].startswith("LEAF"))
    assert len(lying) == row_fingers == 48


def test_long_fingers_are_fed_at_both_ends(drawn):
    found = fed_ends(*drawn)
    assert all(count >= 1 for _, count in found)
    long = [count for channel, count in found if max(channel.width(), channel.height()) > tech.um(lo_tree.PMOS_FINGER)]
    # the NMOS fingers of the first stage and the trunk
    assert len(long) == 2 + 4 and set(long) == {2}


def hand_drawn_device(contacted=(True, True)):
    """Two upright fingers on one Activ, with a poly bar and contacts at either end as asked."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("fingers")
    box(cell, layout, "Activ", 0, 0, 2, 1)
    for x in (0.5, 1.2, 3.0):
        box(cell, layout, "GatPoly", x, -0.4, x + 0.13, 1.4)
    for y, wanted in zip((-0.4, 1.1), contacted):
        box(cell, layout, "GatPoly", 0.4, y, 3.2, y + 0.3)
        if wanted:
            for x in (0.485, 1.185):
                box(cell, layout, "Cont", x, y + 0.07, x + 0.16, y + 0.23)
    return layout, cell


def test_channels_of_a_hand_drawn_device():
    layout, cell = hand_drawn_device()
    assert channel_count(layout, cell) == 2
    assert finger_widths(layout, cell) == [1.0, 1.0]
    assert [count for _, count in fed_ends(layout, cell)] == [2, 2]
    assert [count for _, count in fed_ends(*hand_drawn_device(contacted=(True, False)))] == [1, 1]
    assert [count for _, count in fed_ends(*hand_drawn_device(contacted=(False, False)))] == [0, 0]
    assert channel_count(layout, layout.create_cell("empty")) == 0


# Bars

@pytest.mark.parametrize("inverter", lo_tree.STAGES + (lo_tree.ROW_INVERTER,))
def test_bars_alternate_over_the_fingers(inverter):
    found = lo_tree.bars(inverter)
    heights = [y for y, _ in found]
    assert [kind for _, kind in found] == ["SD"[index % 2] for index in range(len(found))]
    assert heights == sorted(heights)
    assert max(high - low for low, high in zip(heights, heights[1:])) <= lo_tree.BAR_PITCH + 0.005
    ranges = lo_tree.via_ranges(inverter)
    assert heights[0] == min(low for low, _ in ranges.values())
    assert heights[-1] == max(high for _, high in ranges.values())


@pytest.mark.parametrize("short, fails", [(0.0, False), (0.005, True)])
def test_an_nmos_out_of_reach_of_every_drain_bar_is_caught(monkeypatch, short, fails):
    # bars BAR_PITCH apart from 0.5 um up, sources first, so the first drain bar is one pitch up
    drain = 0.5 + lo_tree.BAR_PITCH
    monkeypatch.setattr(lo_tree, "via_ranges", lambda inverter: {"n": (0.5, drain - short), "p": (0.5, 10.5)})
    bars = lo_tree.bars.__wrapped__
    if fails:
        with pytest.raises(ValueError, match="no drain bar"):
            bars(lo_tree.ROW_INVERTER)
    else:
        assert bars(lo_tree.ROW_INVERTER)[1] == (drain, "D")


@pytest.mark.parametrize("finger, fails", [(lo_tree.PMOS_FINGER, False), (lo_tree.PMOS_FINGER + 0.005, True)])
def test_a_pmos_finger_past_the_model_limit_is_caught(finger, fails):
    width = round(2 * finger, 3)
    if fails:
        with pytest.raises(ValueError, match="longer than"):
            lo_tree.inverter(5.0, width, 1, 2)
    else:
        assert lo_tree.inverter(5.0, width, 1, 2).pmos.width == pytest.approx(finger)


@pytest.mark.parametrize("inverter", lo_tree.STAGES + (lo_tree.ROW_INVERTER,))
def test_pmos_fingers_keep_to_the_model_limit(inverter):
    assert inverter.pmos.width <= lo_tree.PMOS_FINGER


@pytest.mark.parametrize("offset, fails", [(0.0, False), (-0.005, True)])
def test_an_anchor_off_the_strips_is_caught(offset, fails):
    low = min(found[0] for found in lo_tree.via_ranges(lo_tree.TRUNK_INVERTER).values())
    anchor = round(low + offset, 3)
    if fails:
        with pytest.raises(ValueError, match="off the strips"):
            lo_tree.bars(lo_tree.TRUNK_INVERTER, anchor)
    else:
        assert lo_tree.bars(lo_tree.TRUNK_INVERTER, anchor)[0] == (anchor, "D")


# Stages and IN

def test_stages_stand_in_one_stack_from_in():
    gates = dict(zip(lo_tree.STACK, lo_tree.stage_gates()))
    receiver, predriver, trunk, first, feeder = (gates[inverter] for inverter in lo_tree.STACK)
    assert len(gates) == 5 and lo_tree.STACK[2] is lo_tree.TRUNK_INVERTER
    assert receiver + lo_tree.RECEIVER_INVERTER.top == pytest.approx(lo_tree.IN_Y, abs=1e-9)
    assert predriver - receiver == pytest.approx(lo_tree.RECEIVER_INVERTER.step, abs=1e-9)
    assert trunk - predriver >= lo_tree.PREDRIVER_INVERTER.step
    assert first - trunk == pytest.approx(lo_tree.TRUNK_INVERTER.step, abs=1e-9)
    assert feeder - first == pytest.approx(lo_tree.FIRST_INVERTER.step, abs=1e-9)
    assert lo_tree.root_y() - trunk == pytest.approx(lo_tree.TRUNK_ROOT, abs=1e-9)


@pytest.mark.parametrize("inverter", lo_tree.STACK[:-1])
def test_stacked_gate_straps_keep_the_wide_metal1_space(inverter):
    # the straps are 0.31 um wide and run side by side for microns, so M1.e applies
    strap = 2 * lo_tree.STRAP_HALF
    assert strap > 0.3
    assert inverter.step - inverter.top - strap == pytest.approx(tech.RULES["M1.e"], abs=1e-9)


def trunk_reach():
    """The root's lowest and highest heights on the trunk, from the trunk's lower gate bar."""
    ranges = lo_tree.via_ranges(lo_tree.TRUNK_INVERTER)
    return max(low for low, _ in ranges.values()), min(high for _, high in ranges.values())


@pytest.mark.parametrize("edge, past, fails", [(0, 0.0, False), (0, -0.005, True), (1, 0.0, False), (1, 0.005, True)])
def test_a_root_off_the_trunk_is_caught(monkeypatch, edge, past, fails):
    monkeypatch.setattr(lo_tree, "TRUNK_ROOT", round(trunk_reach()[edge] + past, 3))
    if fails:
        with pytest.raises(ValueError, match="off its drains"):
            lo_tree.stage_gates()
    else:
        assert len(lo_tree.stage_gates()) == 5


@pytest.mark.parametrize("past, fails", [(0.0, False), (0.005, True)])
def test_a_trunk_on_the_predriver_is_caught(monkeypatch, past, fails):
    predriver = lo_tree.stage_gates()[1]
    lowest = predriver + lo_tree.PREDRIVER_INVERTER.step
    monkeypatch.setattr(lo_tree, "root_y", lambda: round(lowest + lo_tree.TRUNK_ROOT - past, 3))
    if fails:
        with pytest.raises(ValueError, match="overlaps the predriver"):
            lo_tree.stage_gates()
    else:
        assert lo_tree.stage_gates()[2] == pytest.approx(lowest, abs=1e-9)


@pytest.mark.parametrize("narrower, fails", [(0.0, False), (0.005, True)])
def test_a_column_too_narrow_for_the_stages_is_caught(monkeypatch, narrower, fails):
    plan = lo_tree.column_plan()
    n_left = min(plan.stages - stage.gap / 2 - stage.nmos.span for stage in lo_tree.STAGES)
    room = n_left - lo_tree.BLOCK_GAP - (plan.ring_left + lo_tree.RING)
    assert room > 0
    monkeypatch.setattr(lo_tree, "COLUMN_WIDTH", round(lo_tree.COLUMN_WIDTH - room - narrower, 3))
    if fails:
        with pytest.raises(ValueError, match="past the column's left ring"):
            lo_tree.column_plan()
    else:
        assert lo_tree.column_plan().ring_left == pytest.approx(n_left - lo_tree.BLOCK_GAP - lo_tree.RING)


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
    assert y == pytest.approx(lo_tree.IN_Y)


def test_supply_taps_land_on_the_spine_and_the_ring(drawn):
    layout, cell = drawn
    plan = lo_tree.column_plan()
    metal = tech.flat_region(layout, cell, "Metal1")
    taps = lo_tree.supply_taps()
    for net, found in taps.items():
        tap_box = db.DBox(*found).to_itype(tech.DBU)
        assert (db.Region(tap_box) - metal).is_empty(), net
    assert plan.spine[0] < taps["VDD"][0] < taps["VDD"][2] < plan.spine[1]
    assert taps["VSS"][1] == lo_tree.column_bottom() and taps["VSS"][3] == pytest.approx(lo_tree.column_bottom() + lo_tree.RING)
    assert db.DBox(*taps["VSS"]).bottom == pytest.approx(cell.dbbox().bottom + 0.1)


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
