import dataclasses

import klayout.db as db
import pytest

from alfscpaprims import centroid, checks, tech
from alfscpaprims.capacitor_array import ArrayGeometry, draw_cap_array
from alfscpaprims.devices import MimUnit, via_count
from alfscpaprims.guard_ring import substrate_ring
from alfscpaprims import design


def labels(layout, cell, name):
    found = []
    iterator = cell.begin_shapes_rec(tech.layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found.append(shape.text_string)
        iterator.next()
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw_cap_array(layout)
    path = tmp_path_factory.mktemp("array") / "cap_array.gds"
    layout.write(str(path))
    return layout, cell, path


def test_units_and_their_size(built):
    layout, cell, _ = built
    mims = list(tech.flat_region(layout, cell, "MIM").each())
    assert len(mims) == (design.COLUMNS + 2) * (design.ROWS + 2)
    sizes = {(box.bbox().width(), box.bbox().height()) for box in mims}
    assert sizes == {(tech.um(design.UNIT_W), tech.um(design.UNIT_L))}


def test_every_port_is_labelled_once(built):
    layout, cell, _ = built
    names = labels(layout, cell, "Metal2.pin")
    sites = centroid.build_map()
    assert sorted(names) == sorted(site.name for site in sites.values())
    assert labels(layout, cell, "TopMetal2.pin") == ["TOP"]
    assert labels(layout, cell, "Metal1.pin") == ["VSS"]


def test_top_vias_skip_the_probe_rails(built):
    layout, cell, _ = built
    vias = tech.flat_region(layout, cell, "TopVia2").count()
    assert vias == (design.COLUMNS - 1) * design.ROWS - 2


def test_own_layout_check_passes(built):
    _, _, path = built
    assert checks.main(["--require-array", str(path)]) == 0


def test_geometry_refuses_tight_pitches():
    with pytest.raises(ValueError, match="pitch_x"):
        ArrayGeometry(pitch_x=7.45).check()
    ArrayGeometry(pitch_x=7.5).check()
    with pytest.raises(ValueError, match="pitch_y"):
        ArrayGeometry(pitch_y=8.5).check()
    ArrayGeometry(pitch_y=8.55).check()


def test_probe_must_sit_at_an_outer_column():
    sites = centroid.build_map()
    probe = next(p for p, s in sites.items() if s.bit == centroid.PROBE)
    other = (3, probe[1])
    swapped = dict(sites)
    swapped[probe], swapped[other] = sites[other], sites[probe]
    layout = db.Layout()
    with pytest.raises(ValueError, match="probe"):
        draw_cap_array(layout, sites=swapped)


def test_unit_off_grid_or_too_small():
    with pytest.raises(ValueError):
        MimUnit(3.372, 3.37)
    with pytest.raises(ValueError):
        MimUnit(1.1, 3.37)


def test_unit_capacitance_by_hand():
    assert MimUnit(3.37, 3.37).capacitance_ff() == pytest.approx(17.575, abs=1e-3)


def test_vmim_array_of_the_unit():
    unit = MimUnit(3.37, 3.37)
    cuts = unit.vmim_origins()
    assert len(cuts) == 4
    x1, y1, x2, y2 = unit.top_plate()
    assert (x2 - x1, y2 - y1) == (pytest.approx(2.52), pytest.approx(2.52))


def test_via_count_edges():
    assert via_count(0.29, 0.19, 0.22, 0.05) == 1
    assert via_count(0.28, 0.19, 0.22, 0.05) == 0
    assert via_count(0.70, 0.19, 0.22, 0.05) == 2
    assert via_count(0.69, 0.19, 0.22, 0.05) == 1


def test_ring_needs_room_for_a_contact():
    layout = db.Layout()
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError):
        substrate_ring(cell, layout, (0, 0, 10, 10), width=0.29)
    substrate_ring(cell, layout, (0, 0, 10, 10), width=0.30)
