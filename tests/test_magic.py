import shutil
from pathlib import Path

import pytest

from alfscpaprims import design, kpex, magic
from test_kpex import fake_kpex, labelled_gds

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "kpex_buf_schematic.spice"
SLICE_GDS = ROOT / "build" / "gds" / "switch_slice.gds"
SLICE_SCHEMATIC = ROOT / "build" / "netlist" / "switch_slice.spice"


def run_extract(tmp_path, tool, magicrc=magic.MAGICRC):
    return magic.extract("buf", labelled_gds(tmp_path / "buf.gds"), SCHEMATIC, tmp_path / "out.spice",
                         tmp_path / "work", magic=tool, magicrc=magicrc)


# missing tool or input

def test_missing_magic_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="Magic not found"):
        run_extract(tmp_path, tmp_path / "no" / "magic")


def test_missing_kit_setup_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no Magic setup"):
        run_extract(tmp_path, fake_kpex(tmp_path, "exit 0"), magicrc=tmp_path / "none.magicrc")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no such layout"):
        magic.extract("buf", tmp_path / "none.gds", SCHEMATIC, tmp_path / "out.spice", tmp_path / "work",
                      magic=fake_kpex(tmp_path, "exit 0"))


def test_magic_error_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="exit 2"):
        run_extract(tmp_path, fake_kpex(tmp_path, "exit 2"))


def test_magic_without_netlist_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="wrote no netlist"):
        run_extract(tmp_path, fake_kpex(tmp_path, "exit 0"))


def test_script_extracts_coupling_without_resistance(tmp_path):
    text = magic.script(tmp_path / "a.gds", "a", tmp_path, tmp_path / "a.spice")
    assert "extract do coupling" in text
    assert "extract no resistance" in text
    assert "ext2spice cthresh 0" in text
    assert "extresist" not in text


# Magic's netlist as written

def test_floating_net_comment_reads(tmp_path):
    path = tmp_path / "floating.spice"
    path.write_text(".subckt buf A Y VDD VSS\n"
                    "X0 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u\n"
                    "C0 a_12_34# VSS 2.44f $ **FLOATING\n"
                    "C1 \\$6 VSS 1f\n"
                    ".ends\n")
    netlist = kpex.read_spice(path)
    assert netlist.capacitors == [("a_12_34#", "VSS", pytest.approx(2.44e-15)), ("$6", "VSS", pytest.approx(1e-15))]


def test_garbled_value_after_a_comment_still_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt buf A Y VDD VSS\nC0 a VSS 2.4xf $ **FLOATING\n.ends\n")
    with pytest.raises(kpex.ExtractionError):
        kpex.read_spice(path)


def test_unnamed_net_carries_the_tool_name():
    raw = kpex.read_spice(CASES / "kpex_pair_raw.spice")
    netlist = kpex.convert(raw, kpex.read_schematic(CASES / "kpex_pair_schematic.spice", "pair"), tool="magic")
    names = {node for first, second, _ in netlist.capacitors for node in (first, second)}
    assert "magic__17" in names
    assert not any(name.startswith("kpex_") for name in names)


# the switch slice through Magic, against Magic's own netlist before merging

@pytest.fixture(scope="module")
def slice_extraction(tmp_path_factory):
    if not SLICE_GDS.is_file() or not SLICE_SCHEMATIC.is_file():
        pytest.fail("build/gds/switch_slice.gds and its netlist are missing: run make layout first")
    if not shutil.which("magic"):
        pytest.fail("Magic is not installed")
    work = tmp_path_factory.mktemp("magic")
    merged = magic.extract("switch_slice", SLICE_GDS, SLICE_SCHEMATIC, work / "switch_slice.spice", work / "run")
    raw = kpex.read_spice(work / "run" / "switch_slice_magic.spice")
    return raw, merged, kpex.read_spice(work / "switch_slice.spice")


def test_slice_fingers_merge_into_one_instance_per_device(slice_extraction):
    raw, merged, _ = slice_extraction
    assert len(merged.transistors) == 10
    assert sum(t.fingers for t in merged.transistors) == len(raw.transistors)
    fingers = {t.name: t.fingers for t in merged.transistors}
    assert fingers["XMN_OUT"] == design.INV_N_FINGERS
    assert fingers["XMP_OUT"] == design.INV_P_FINGERS


def test_slice_width_is_kept_per_model(slice_extraction):
    raw, merged, _ = slice_extraction
    for model in kpex.MOS_MODELS:
        drawn = sum(t.params["w"] for t in raw.transistors if t.model == model)
        kept = sum(t.params["w"] * t.params["m"] for t in merged.transistors if t.model == model)
        assert kept == pytest.approx(drawn, rel=1e-9)


def test_slice_wiring_capacitance_is_kept(slice_extraction):
    raw, merged, written = slice_extraction
    total = sum(value for first, second, value in raw.capacitors if first != second)
    assert sum(value for *_, value in merged.capacitors) == pytest.approx(total, rel=1e-9)
    assert sum(value for *_, value in written.capacitors) == pytest.approx(total, rel=1e-5)
    assert total > 1e-15
