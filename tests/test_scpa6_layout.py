"""The scpa6 assembly: placement of its parts, the tuner routes, enable bands and free wiring slots."""

from collections import Counter

import klayout.db as db
import pytest

from alfscpaprims import centroid, lo_tree, tech
from alfscpaprims.capacitor_array import ArrayGeometry
from alfscpaprims import design
from alfscpaprims.scpa6 import layout as scpa6
from alfscpaprims.tech import RULES

PORTS = (["LO_A", "LO_B", "TOP", "PROBE_A", "PROBE_B", "VDD", "VSS"]
         + [f"B[{bit}]" for bit in range(design.BITS)]
         + [f"{kind}{side}[{index}]" for side in "AB" for kind, count in (("DC", 4), ("DF", 7))
            for index in range(count)])


@pytest.fixture(scope="module")
def built():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = scpa6.draw_scpa6(layout)
    return layout, cell


def route_lengths(tree_in_a, tree_in_b, out_y, gap=design.TUNER_GAP):
    box = db.DBox(0, 0, 32.14, 11.84)
    x, x_av, x_bv, pad_a, pad_b = scpa6.tuner_placement(tree_in_a, tree_in_b, box, gap)
    start_a = x + box.width() + 1.1
    start_b = x + 2 * box.width() + gap + 1.1
    length_a = (tree_in_a[1] - out_y) + (start_a - x_av) + (pad_a - x_av)
    length_b = (x_bv - start_b) + (tree_in_b[1] - out_y) + (x_bv - pad_b)
    return length_a, length_b


@pytest.mark.parametrize("tree_in_a, tree_in_b", [
    ((-44.73, 2.34), (159.7, 65.18)),
    ((-44.73, 60.0), (159.7, 5.0)),
    ((-20.0, 10.0), (140.0, 10.0)),
])
def test_tuner_routes_have_equal_lengths(tree_in_a, tree_in_b):
    length_a, length_b = route_lengths(tree_in_a, tree_in_b, out_y=-20.0)
    assert abs(length_a - length_b) < 0.02


def test_tuner_route_length_by_hand():
    # inputs level with the outputs and symmetric about x = 50: the route starts must straddle 50
    tree_in_a = (-10.0, 0.0)
    tree_in_b = (110.0, 0.0)
    length_a, length_b = route_lengths(tree_in_a, tree_in_b, out_y=0.0, gap=4.0)
    x, x_av, _, pad_a, _ = scpa6.tuner_placement(tree_in_a, tree_in_b, db.DBox(0, 0, 32.14, 11.84), 4.0)
    assert x_av == pytest.approx(-11.8)
    assert pad_a == pytest.approx(-10.9)
    assert length_a == pytest.approx(length_b, abs=0.02)
    start_a = x + 32.14 + 1.1
    start_b = x + 2 * 32.14 + 4.0 + 1.1
    assert (start_a + start_b) / 2 == pytest.approx(50.0, abs=0.01)
    assert length_a == pytest.approx(start_a + 11.8 + 0.9, abs=0.01)


@pytest.mark.parametrize("x", [-3.0, 0.0, 0.2, 7.5, 45.7, 59.4, 89.9, 95.4, 126.0])
def test_free_x_clears_straps_and_taps(x):
    found = scpa6.free_x(x)
    local = found - round(found // design.PITCH_X) * design.PITCH_X
    half = 0.3
    space = RULES["Mn.e"]
    strap_left, strap_right = scpa6.boundary_strap(1)
    strap_left -= design.PITCH_X
    strap_right -= design.PITCH_X
    assert local - half >= strap_right + space - 1e-9
    assert local + half <= design.PITCH_X + strap_left - space + 1e-9
    landing = ArrayGeometry().landing
    dummy_strap = ((landing[0] + landing[2]) / 2 - 0.3, (landing[0] + landing[2]) / 2 + 0.3)
    assert local + half <= dummy_strap[0] - space + 1e-9 or local - half >= dummy_strap[1] + space - 1e-9
    tap = scpa6.decap_geometry()[4][0]
    assert local + half <= tap - 0.15 - space + 1e-9 or local - half >= tap + 0.15 + space - 1e-9
    assert abs(found - x) <= design.PITCH_X


def test_free_x_picks_the_nearer_slot_either_side():
    # slots 0.64 to 3.125 um (strap to decap tap), 4.505 to 4.555 (tap to dummy strap) and 6.235
    # to 8.95 (dummy strap to the next strap) from the column's left boundary
    column = 5 * design.PITCH_X
    assert scpa6.free_x(column + 1.0) == pytest.approx(column + 1.0)
    assert scpa6.free_x(column + 7.0) == pytest.approx(column + 7.0)
    assert scpa6.free_x(column + 3.5) == pytest.approx(column + 3.125)
    assert scpa6.free_x(column + 4.2) == pytest.approx(column + 4.505)
    assert scpa6.free_x(column + 5.5) == pytest.approx(column + 6.235)
    assert scpa6.free_x(column + 9.5) == pytest.approx(column + 8.95)


def test_enable_band_clears_the_landing_and_tree_b():
    geometry = ArrayGeometry()
    for row in range(design.ROWS):
        landing_top = (row - 1) * design.PITCH_Y + geometry.landing[3]
        lowest = scpa6.enable_track_y(row, 0) - RULES["Mn.a"] / 2
        highest = scpa6.enable_track_y(row, design.BITS - 1) + RULES["Mn.a"] / 2
        assert lowest - landing_top >= RULES["Mn.e"] - 1e-9
        tree_b_lowest = lo_tree.leaf_y(row) - len(lo_tree.LEVELS) * lo_tree.TRACK_STEP - RULES["Mn.a"] / 2
        assert tree_b_lowest - highest >= RULES["Mn.b"]


def test_enable_buses_stay_off_the_slices():
    xs = [scpa6.enable_bus_x(bit) for bit in range(design.BITS)]
    assert all(b - a >= 0.62 - 1e-9 for a, b in zip(xs, xs[1:]))
    assert xs[-1] + RULES["Mn.a"] / 2 < design.SLICE_X
    landing_right = -design.PITCH_X + ArrayGeometry().landing[2]
    assert xs[0] - RULES["Mn.a"] / 2 - landing_right >= RULES["Mn.b"]


def test_every_unit_cell_holds_its_slice(built):
    layout, cell = built
    origins = Counter()
    for instance in cell.each_inst():
        if instance.cell.name == "switch_slice":
            origins[(round(instance.dcplx_trans.disp.x, 3), round(instance.dcplx_trans.disp.y, 3))] += 1
            assert instance.trans.angle == 0 and not instance.trans.is_mirror()
    sites = centroid.build_map(design.BITS, design.COLUMNS, design.ROWS)
    expected = Counter((round(x, 3), round(y, 3)) for x, y in (scpa6.slice_origin(c, r) for c, r in sites))
    assert origins == expected
    assert len(origins) == design.COLUMNS * design.ROWS


def test_tuners_side_by_side_in_one_orientation(built):
    _, cell = built
    tuners = [instance.dcplx_trans for instance in cell.each_inst() if instance.cell.name == "duty_tuner_n"]
    assert all(instance.trans.angle == 0 and not instance.trans.is_mirror() for instance in cell.each_inst()
               if instance.cell.name == "duty_tuner_n")
    assert len(tuners) == 2
    assert tuners[0].disp.y == pytest.approx(tuners[1].disp.y)
    assert abs(tuners[0].disp.x - tuners[1].disp.x) == pytest.approx(32.14 + design.TUNER_GAP)


def test_trees_are_the_cell_and_its_turned_copy(built):
    _, cell = built
    trees = sorted((str(instance.dcplx_trans) for instance in cell.each_inst() if instance.cell.name == "lo_tree"))
    assert trees == sorted([str(db.DCplxTrans()), str(db.DCplxTrans(lo_tree.b_placement()))])


def test_decaps_fill_both_dummy_rows_and_the_fields(built):
    layout, cell = built
    decaps = [instance for instance in cell.each_inst() if instance.cell.name == "scpa6_decap"]
    fills = [instance for instance in cell.each_inst() if instance.cell.name == "scpa6_decap_fill"]
    assert len(decaps) == design.DECAP_ROW_COUNT == 2 * (design.COLUMNS + 2)
    assert len(decaps) + len(fills) == design.DECAP_COUNT
    decap = decaps[0].cell
    gates = tech.flat_region(layout, decap, "GatPoly") & tech.flat_region(layout, decap, "Activ")
    assert gates.count() == design.DECAP_FINGERS
    width = sum(polygon.bbox().height() for polygon in gates.each()) * layout.dbu
    assert width == pytest.approx(design.DECAP_W)


def test_every_port_is_pinned_once(built):
    layout, cell = built
    found = Counter()
    for name in tech.LAYERS:
        if not name.endswith(".pin"):
            continue
        for shape in cell.shapes(tech.layer(layout, name)).each():
            if shape.is_text():
                found[shape.text_string] += 1
    for port in PORTS:
        assert found[port] >= 1, port
    for port in PORTS:
        if port not in ("VDD", "VSS"):
            assert found[port] == 1, port


def test_fields_stay_inside_the_ring_and_clear_of_the_pins(built):
    layout, cell = built
    tree_left = scpa6.tree_input()[0]
    tuners = scpa6.Tuners(0, 0, 0, 0, 0, tree_left - 1.8, lo_tree.b_shift()[0] - tree_left + 1.8)
    left, bottom, right = scpa6.block_inner(tuners)
    enable_right = scpa6.enable_bus_x(design.BITS - 1) + RULES["Mn.a"] / 2
    lo_a = min(instance.dcplx_trans.disp.x for instance in cell.each_inst()
               if instance.cell.name == "duty_tuner_n") - 2.0
    for x, y, columns, rows in scpa6.fill_fields(tuners):
        assert x >= left - 1e-9 and x + columns * design.PITCH_X <= right + 1e-9
        assert y + scpa6.DECAP_BAR[0] == pytest.approx(bottom)
        assert x >= enable_right + RULES["Mn.b"] or x + columns * design.PITCH_X <= scpa6.enable_bus_x(0)
        if 0 < x < lo_a:
            assert x + columns * design.PITCH_X <= lo_a - 1.0
