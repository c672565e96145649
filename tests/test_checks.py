import subprocess
import sys
from pathlib import Path

import pytest

from alfscpaprims import checks
from cases import checks_cases as cases

ROOT = Path(__file__).resolve().parents[1]
ARRAY = "array at (0.000, 0.000) um, 5 x 5 units"


def findings(path, **options):
    return checks.check_file(path, **options)


# dummy ring

@pytest.mark.parametrize("hierarchical", [False, True])
def test_good_array_passes(tmp_path, hierarchical):
    assert findings(cases.good_array(tmp_path, hierarchical=hierarchical)) == []


@pytest.mark.parametrize("hierarchical", [False, True])
@pytest.mark.parametrize("position", [(2, 0), (0, 0), (4, 4), (4, 2)])
def test_gap_in_dummy_ring_fails(tmp_path, position, hierarchical):
    path = cases.good_array(tmp_path, hierarchical=hierarchical, omit={position})
    result = findings(path)
    assert len(result) == 1
    assert f"{ARRAY} of 3.370 x 3.370 um: ring position column {position[0]} row {position[1]} has no unit" in result[0]


def test_gap_inside_array_fails(tmp_path):
    result = findings(cases.good_array(tmp_path, omit={(2, 2)}))
    assert len(result) == 1
    assert "inner position column 2 row 2 has no unit" in result[0]


@pytest.mark.parametrize("row", [0, 4])
def test_missing_dummy_row_fails(tmp_path, row):
    path = cases.good_array(tmp_path, omit={(column, row) for column in range(5)})
    result = findings(path)
    edge = 3 if row == 4 else 0
    origin = "0.000" if row == 4 else "6.600"
    assert len(result) == 3
    for column, line in zip((1, 2, 3), result):
        assert f"array at (0.000, {origin}) um, 5 x 4 units" in line
        assert f"ring position column {column} row {edge} is not a dummy on VSS" in line
        assert "top plate on net TOP" in line


def test_dummy_with_top_plate_on_top_fails(tmp_path):
    result = findings(cases.good_array(tmp_path, roles={(0, 2): cases.DUMMY_TOP_ON_TOP}))
    assert len(result) == 1
    assert "ring position column 0 row 2 is not a dummy on VSS" in result[0]
    assert "(bottom plate on net VSS, top plate on net TOP)" in result[0]


def test_dummy_shorting_vss_to_top_fails(tmp_path):
    result = findings(cases.good_array(tmp_path, roles={(4, 1): cases.DUMMY_SHORTED}))
    assert len(result) == 1
    assert "ring position column 4 row 1" in result[0]
    assert "top plate on net TOP,VSS" in result[0]


def test_coded_unit_on_ring_fails(tmp_path):
    result = findings(cases.good_array(tmp_path, roles={(1, 0): cases.CODED}))
    assert len(result) == 1
    assert "ring position column 1 row 0 is not a dummy" in result[0]


def test_one_inner_unit_is_enough(tmp_path):
    assert findings(cases.good_array(tmp_path, columns=3, rows=3)) == []


@pytest.mark.parametrize("columns, rows", [(3, 2), (2, 3)])
def test_array_without_inner_unit_fails(tmp_path, columns, rows):
    result = findings(cases.good_array(tmp_path, columns=columns, rows=rows))
    assert len(result) == 1
    assert f"{columns} x {rows} units" in result[0]
    assert "no inner unit" in result[0]


def test_lone_unit_fails(tmp_path):
    result = findings(cases.good_array(tmp_path, columns=1, rows=1, ring=False))
    assert len(result) == 1
    assert "lone unit without a dummy ring" in result[0]


@pytest.mark.parametrize("bad_first", [False, True])
def test_two_arrays_are_judged_apart(tmp_path, bad_first):
    path, good_origin, bad_origin = cases.two_arrays(tmp_path, bad_first)
    good_name = f"array at ({good_origin[0]:.3f}, {good_origin[1]:.3f}) um"
    bad_name = f"array at ({bad_origin[0]:.3f}, {bad_origin[1]:.3f}) um, 3 x 3 units"
    result = findings(path)
    assert len(result) == 8
    assert all(bad_name in line for line in result)
    assert not any(good_name in line for line in result)
    assert not any("column 1 row 1" in line for line in result)


@pytest.mark.parametrize("wide_first", [False, True])
@pytest.mark.parametrize("shape", [(5, 5), (3, 9), (9, 3)])
def test_arrays_at_two_pitches_pass(tmp_path, wide_first, shape):
    assert findings(cases.two_pitches(tmp_path, wide_first, *shape)) == []


@pytest.mark.parametrize("wide_first", [False, True])
def test_arrays_at_two_pitches_are_judged_apart(tmp_path, wide_first):
    path = cases.two_pitches(tmp_path, wide_first, 3, 2)
    result = findings(path)
    assert len(result) == 1
    assert "3 x 2 units" in result[0] and "no inner unit" in result[0]


def test_mim_that_is_not_a_rectangle_fails(tmp_path):
    result = findings(cases.odd_mim(tmp_path))
    assert len(result) == 2
    assert "MIM at (12.000, 13.200) um is not a rectangle" in result[0]
    assert "inner position column 2 row 2 has no unit" in result[1]


def test_group_arrays_keeps_gapped_array_whole():
    corners = [(x * 10, y * 20) for x in range(4) for y in range(4) if (x, y) != (1, 0)]
    [(members, pitch_x, pitch_y)] = checks.group_arrays(corners)
    assert len(members) == 15 and (pitch_x, pitch_y) == (10, 20)


# guard ring

def test_missing_guard_ring_fails(tmp_path):
    result = findings(cases.guard_ring_variant(tmp_path, "no_ring", ring=False))
    assert len(result) == 1
    assert "no guard ring" in result[0]


def test_guard_ring_with_gap_fails(tmp_path):
    result = findings(cases.guard_ring_variant(tmp_path, "ring_gap", gap=True))
    assert len(result) == 1
    assert "guard ring is not closed" in result[0]


def test_metal1_ring_with_gap_fails(tmp_path):
    result = findings(cases.guard_ring_variant(tmp_path, "metal_gap", metal_gap=True))
    assert len(result) == 1
    assert "Metal1 over the guard ring is not closed" in result[0]


@pytest.mark.parametrize("net, text", [("SUB", "net SUB"), (None, "an unlabelled net")])
def test_guard_ring_off_vss_fails(tmp_path, net, text):
    result = findings(cases.guard_ring_variant(tmp_path, "ring_net", net=net))
    assert len(result) == 1
    assert f"guard ring is on {text}, not VSS" in result[0]


@pytest.mark.parametrize("layer_name", ["NWell", "GatPoly", "Activ", "MIM"])
def test_device_outside_guard_ring_fails(tmp_path, layer_name):
    result = findings(cases.device_outside(tmp_path, layer_name))
    outside = [line for line in result if "outside the guard ring" in line]
    assert len(outside) == 1
    assert f"1 {layer_name} shape(s) outside the guard ring" in outside[0]
    if layer_name == "MIM":
        assert len(result) == 2 and any("lone unit" in line for line in result)
    else:
        assert len(result) == 1


@pytest.mark.parametrize("inner_first", [False, True])
def test_nested_rings_pass(tmp_path, inner_first):
    assert findings(cases.nested_rings(tmp_path, inner_first)) == []


@pytest.mark.parametrize("small_first", [False, True])
def test_separate_rings_fail(tmp_path, small_first):
    result = findings(cases.separate_rings(tmp_path, small_first))
    assert len(result) == 2
    assert "1 Activ shape(s) outside the guard ring" in result[0]
    assert "1 NWell shape(s) outside the guard ring" in result[1]


# inputs

def test_missing_file_fails(tmp_path):
    assert findings(tmp_path / "absent.gds") == [f"{tmp_path / 'absent.gds'}: no such file"]


def test_garbled_file_fails(tmp_path):
    result = findings(cases.garbled(tmp_path))
    assert len(result) == 1 and "cannot read layout" in result[0]


def test_zero_byte_file_fails(tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    result = findings(path)
    assert len(result) == 1 and "cannot read layout" in result[0]


def test_truncated_file_fails(tmp_path):
    result = findings(cases.truncated(tmp_path))
    assert len(result) == 1 and "cannot read layout" in result[0]


def test_layout_without_cells_fails(tmp_path):
    result = findings(cases.no_cells(tmp_path))
    assert len(result) == 1 and "no cells" in result[0]


def test_empty_cell_fails(tmp_path):
    result = findings(cases.empty_cell(tmp_path))
    assert len(result) == 1 and "is empty" in result[0]


def test_two_top_cells_need_a_cell_name(tmp_path):
    path = cases.two_top_cells(tmp_path)
    result = findings(path)
    assert len(result) == 1 and "2 top cells (first, second)" in result[0]
    assert findings(path, cell_name="second") == []
    assert findings(path, cell_name="third") == [f"{path}: no cell named third"]


def test_require_array(tmp_path):
    path = cases.ring_only(tmp_path)
    assert findings(path) == []
    result = findings(path, require_array=True)
    assert len(result) == 1 and "has no MIM unit" in result[0]


def test_crash_inside_the_check_fails(tmp_path, monkeypatch):
    def broken(layout, cell):
        raise RuntimeError("probe failed")

    monkeypatch.setattr(checks, "Nets", broken)
    result = findings(cases.good_array(tmp_path))
    assert len(result) == 1
    assert "check failed to run: RuntimeError: probe failed" in result[0]


# command line

def test_main_counts_cells_and_findings(tmp_path, capsys):
    good = cases.good_array(tmp_path)
    gap = cases.good_array(tmp_path, name="gap", omit={(0, 0), (4, 4)})

    assert checks.main([str(good), str(cases.ring_only(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == ["check-layout: PASS (2 cells)"]

    assert checks.main([str(good), str(gap), str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[-1] == "check-layout: FAIL (3 findings)"


def test_main_rejects_no_files(capsys):
    with pytest.raises(SystemExit) as stop:
        checks.main([])
    assert stop.value.code != 0


def test_module_runs_from_the_command_line(tmp_path):
    good = cases.good_array(tmp_path)
    bad = cases.garbled(tmp_path)
    command = [sys.executable, "-m", "alfscpaprims.checks"]

    passed = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0
    assert passed.stdout.splitlines()[-1] == "check-layout: PASS (1 cells)"

    failed = subprocess.run(command + [str(good), str(bad)], cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1] == "check-layout: FAIL (1 findings)"
