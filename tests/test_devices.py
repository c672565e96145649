"""Drawn MOS devices, the device sampler and the switch slice layout."""

import math
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from alfscpaprims import sampler, tech
from alfscpaprims.devices import MIN_FINGER, Mos, draw_mos, tap
from alfscpaprims import design
from alfscpaprims.switch_slice import SliceGeometry, default_geometry, draw_switch_slice

ROOT = Path(__file__).resolve().parents[1]
SAMPLER_SCHEMATIC = ROOT / "tests" / "cases" / "mos_sampler.spice"


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def gates(layout, cell):
    """Gate polygons (GatPoly over Activ) with the NWell flag of each."""
    poly = tech.flat_region(layout, cell, "GatPoly")
    activ = tech.flat_region(layout, cell, "Activ")
    well = tech.flat_region(layout, cell, "NWell")
    found = []
    for polygon in (poly & activ).each():
        box = polygon.bbox()
        found.append((box.width() * tech.DBU, box.height() * tech.DBU,
                      not (db.Region(polygon) & well).is_empty()))
    return found


def labels(layout, cell, metal):
    index = layout.find_layer(*tech.LAYERS[metal + ".pin"])
    return sorted(shape.text.string for shape in cell.shapes(index).each() if shape.is_text())


# device parameters

@pytest.mark.parametrize("kwargs, message", [
    (dict(kind="nfet", width=1.0), "kind"),
    (dict(kind="nmos", width=MIN_FINGER - 0.005), "contact"),
    (dict(kind="nmos", width=1.0, length=0.125), "Gat.a"),
    (dict(kind="pmos", width=1.002), "grid"),
    (dict(kind="pmos", width=1.0, fingers=0), "fingers"),
    (dict(kind="pmos", width=1.0, fingers=2.0), "fingers"),
    (dict(kind="nmos", width=math.nan), "number"),
    (dict(kind="nmos", width="1.0"), "number"),
])
def test_bad_devices_are_refused(kwargs, message):
    with pytest.raises(ValueError, match=message):
        Mos(**kwargs)


def test_smallest_devices_are_accepted():
    assert Mos("nmos", 0.3).width == pytest.approx(MIN_FINGER)
    assert Mos("pmos", 1.0, length=0.13).length == 0.13


def test_span_and_netlist_line():
    mos = Mos("pmos", 3.0, fingers=4)
    # two end columns of 0.34 um, four gates, three inner columns of 0.38 um
    assert mos.span == pytest.approx(0.68 + 4 * 0.13 + 3 * 0.38)
    assert mos.total_width == 12.0
    assert mos.netlist_line("XM1", "d", "g", "s", "b") == "XM1 d g s b sg13_lv_pmos w=12u l=0.13u ng=4"


@pytest.mark.parametrize("mos", sampler.SIZES, ids=lambda mos: f"{mos.kind}-{mos.fingers}x{mos.width}")
def test_drawn_gates_match_the_device(mos):
    layout = new_layout()
    cell = layout.create_cell("one")
    draw_mos(cell, layout, mos, 0, 0)
    found = gates(layout, cell)
    assert len(found) == mos.fingers
    for length, width, in_well in found:
        assert length == pytest.approx(mos.length)
        assert width == pytest.approx(mos.width)
        assert in_well == (mos.kind == "pmos")


def test_contact_flags_must_cover_every_column():
    layout = new_layout()
    cell = layout.create_cell("one")
    with pytest.raises(ValueError, match="contact flags"):
        draw_mos(cell, layout, Mos("nmos", 1.0, fingers=2), 0, 0, contacts=[True, True])


def test_gates_must_pass_the_activ():
    layout = new_layout()
    cell = layout.create_cell("one")
    with pytest.raises(ValueError, match="Gat.c"):
        draw_mos(cell, layout, Mos("nmos", 1.0), 0, 0, gate_ends=(-0.175, 1.18))


def test_tap_needs_room_for_a_contact():
    layout = new_layout()
    cell = layout.create_cell("tap")
    with pytest.raises(ValueError):
        tap(cell, layout, "p", 0, 0, 0.29, 1.0)
    with pytest.raises(ValueError):
        tap(cell, layout, "x", 0, 0, 1.0, 1.0)
    tap(cell, layout, "p", 0, 0, 0.30, 1.0)


# sampler

def schematic_devices():
    devices = []
    for line in SAMPLER_SCHEMATIC.read_text().splitlines():
        if not line.startswith("XM"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        devices.append((words[5], float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), int(values["ng"])))
    return devices


def test_sampler_schematic_holds_the_drawn_sizes():
    drawn = [(mos.model, mos.total_width, mos.length, mos.fingers) for mos in sampler.SIZES]
    assert schematic_devices() == drawn


def test_sampler_has_every_gate_and_pin():
    layout = new_layout()
    cell = sampler.draw_sampler(layout)
    found = gates(layout, cell)
    assert len(found) == sum(mos.fingers for mos in sampler.SIZES)
    pins = labels(layout, cell, "Metal1") + labels(layout, cell, "Metal2")
    ports = SAMPLER_SCHEMATIC.read_text().split("\n")[1].split()[2:]
    assert sorted(pins) == sorted(ports)


# switch slice

@pytest.fixture(scope="module")
def slice_cell():
    layout = new_layout()
    return layout, draw_switch_slice(layout)


def test_slice_gates_match_the_design(slice_cell):
    layout, cell = slice_cell
    found = gates(layout, cell)
    n_gates = [(length, width) for length, width, in_well in found if not in_well]
    p_gates = [(length, width) for length, width, in_well in found if in_well]
    inverters_n = (design.FIRST_N_W, design.SECOND_N_W, design.INV_N_W)
    inverters_p = (design.FIRST_P_W, design.SECOND_P_W, design.INV_P_W)
    assert len(n_gates) == (design.FIRST_N_FINGERS + design.SECOND_N_FINGERS + design.INV_N_FINGERS
                            + 2 * design.NAND_N_FINGERS)
    assert len(p_gates) == (design.FIRST_P_FINGERS + design.SECOND_P_FINGERS + design.INV_P_FINGERS
                            + 2 * design.NAND_P_FINGERS)
    assert all(length == pytest.approx(design.SLICE_L) for length, _, _ in found)
    assert sum(width for _, width in n_gates) == pytest.approx(sum(inverters_n) + 2 * design.NAND_N_W)
    assert sum(width for _, width in p_gates) == pytest.approx(sum(inverters_p) + 2 * design.NAND_P_W)


def test_slice_fits_under_one_unit(slice_cell):
    layout, cell = slice_cell
    box = cell.dbbox()
    assert box.left >= 0 and box.bottom >= 0
    assert box.right <= design.PITCH_X
    assert box.top <= design.PITCH_Y


def test_slice_pins(slice_cell):
    layout, cell = slice_cell
    assert labels(layout, cell, "Metal1") == ["EN", "LO", "VDD", "VSS"]
    assert labels(layout, cell, "Metal2") == ["OUT"]


@pytest.mark.parametrize("change, message", [
    (dict(stages=((Mos("nmos", 2.5, fingers=3), Mos("pmos", 6.0, fingers=3)),)), "even"),
    (dict(stages=((Mos("nmos", 2.5, fingers=2), Mos("pmos", 6.0, fingers=4)),)), "as many NMOS"),
    (dict(stages=((Mos("nmos", 3.0, fingers=2), Mos("pmos", 6.0, fingers=2)),)), "as wide as the NAND"),
    (dict(stages=((Mos("nmos", 2.5, fingers=2), Mos("pmos", 2.5, fingers=2)),)), "shorter than the NAND"),
    (dict(stages=((Mos("nmos", 2.5, fingers=2), Mos("pmos", 6.0, length=0.15, fingers=2)),)), "one length"),
    (dict(nand_n=Mos("nmos", 2.5, fingers=2)), "four gates"),
    (dict(band=1.15), "band"),
    (dict(n_joint=2.2), "NMOS drains"),
    (dict(p_joint=0.3), "PMOS drains"),
    (dict(out_y=10.4), "OUT"),
])
def test_slice_geometry_refuses_what_it_cannot_draw(change, message):
    with pytest.raises(ValueError, match=message):
        replace(default_geometry(), **change).check()
    default_geometry().check()


def test_no_cell_imports_the_assembly():
    """The cells read the design table from alfscpaprims.design, never from the scpa6 package."""
    import pathlib
    import re
    package = pathlib.Path(__file__).resolve().parents[1] / "alfscpaprims"
    cells = ["capacitor_array", "centroid", "devices", "guard_ring", "lo_tree", "sampler", "switch_slice",
             "tech", "tuner", "design"]
    for name in cells:
        text = (package / f"{name}.py").read_text()
        assert not re.search(r"^\s*(from|import)\s+\S*scpa6", text, re.MULTILINE), name
