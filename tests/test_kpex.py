from pathlib import Path

import klayout.db as db
import pytest

from alfscpaprims import kpex

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "kpex_buf_schematic.spice"
RAW = CASES / "kpex_buf_raw.spice"
MAGIC = CASES / "kpex_buf_magic.spice"


def labelled_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("buf")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(layout.layer(8, 2)).insert(db.Text("A", 500, 500))
    layout.write(str(path))
    return path


def fake_kpex(tmp_path, body):
    script = tmp_path / "kpex"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return script


def run_extract(tmp_path, tool):
    return kpex.extract("buf", labelled_gds(tmp_path / "buf.gds"), SCHEMATIC,
                        tmp_path / "out.spice", tmp_path / "work", kpex=tool)


# missing tool or input

def test_missing_kpex_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="klayout-pex not found"):
        run_extract(tmp_path, tmp_path / "no" / "kpex")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no such layout"):
        kpex.extract("buf", tmp_path / "none.gds", SCHEMATIC, tmp_path / "out.spice",
                     tmp_path / "work", kpex=fake_kpex(tmp_path, "exit 0"))


def test_kpex_error_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="exit 3"):
        run_extract(tmp_path, fake_kpex(tmp_path, "exit 3"))


def test_kpex_without_netlist_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="wrote no netlist"):
        run_extract(tmp_path, fake_kpex(tmp_path, "exit 0"))


def test_layout_without_labels_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("buf")
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(kpex.ExtractionError, match="no port label"):
        kpex.copy_labels(tmp_path / "bare.gds", tmp_path / "copy.gds")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no such netlist"):
        kpex.read_spice(tmp_path / "none.spice")


@pytest.mark.parametrize("line", ["Q1 a b c npn13G2", "C1 a b 1.2xf", "X1 a b c sg13_lv_nmos w=1u l=0.13u",
                                  "X1 a b c d nokit_nmos w=1u l=0.13u", ".include other.lib"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt buf A Y VDD VSS\n{line}\n.ends\n")
    with pytest.raises(kpex.ExtractionError):
        kpex.read_spice(path)


def test_cut_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text("\n".join(RAW.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(kpex.ExtractionError, match="no .ends"):
        kpex.read_spice(path)


# comparison, against a hand count of the case files

def test_capacitance_per_net_against_hand_count():
    magic = kpex.read_spice(MAGIC)
    layout = kpex.convert(kpex.read_spice(RAW), kpex.read_spice(SCHEMATIC))
    rows = {net: (first, second, ratio) for net, first, second, ratio in kpex.compare(magic, layout, ["mid", "Y"])}
    assert rows["mid"] == pytest.approx((4.0, 3.75, 0.9375))
    assert rows["Y"] == pytest.approx((1.5, 1.25, 1.25 / 1.5))
    assert rows["whole cell"] == pytest.approx((5.5, 5.0, 5.0 / 5.5))


def test_net_missing_from_one_side_fails():
    magic = kpex.read_spice(MAGIC)
    with pytest.raises(kpex.ExtractionError, match="net VSS_OTHER"):
        kpex.compare(magic, magic, ["VSS_OTHER"])


# conversion to the schematic's names

def test_fingers_merge_with_flipped_drain():
    netlist = kpex.convert(kpex.read_spice(RAW), kpex.read_spice(SCHEMATIC))
    assert netlist.ports == ["A", "Y", "VDD", "VSS"]
    devices = {t.name: t for t in netlist.transistors}
    assert sorted(devices) == ["XMN1", "XMN2", "XMP1", "XMP2"]
    inverter = devices["XMN2"]
    assert (inverter.drain, inverter.gate, inverter.source, inverter.bulk) == ("Y", "mid", "VSS", "VSS")
    assert inverter.params["ng"] == 2
    assert inverter.params["w"] == pytest.approx(2e-6)
    assert inverter.params["ad"] == pytest.approx(3.8e-13)
    assert inverter.params["as"] == pytest.approx(6.8e-13)
    assert inverter.params["pd"] == pytest.approx(2.76e-6)


def test_fingers_just_unequal_stay_apart():
    raw = kpex.read_spice(RAW)
    raw.transistors[2].params["w"] = 1.001e-6
    assert len(kpex.merge_fingers(raw.transistors)) == 5


@pytest.mark.parametrize("width, matches", [("4.03u", True), ("4.05u", False)])
def test_width_tolerance(tmp_path, width, matches):
    wider = tmp_path / "wider.spice"
    wider.write_text(SCHEMATIC.read_text().replace("w=4u", f"w={width}"))
    if matches:
        kpex.convert(kpex.read_spice(RAW), kpex.read_spice(wider))
    else:
        with pytest.raises(kpex.ExtractionError, match="does not match"):
            kpex.convert(kpex.read_spice(RAW), kpex.read_spice(wider))


def test_two_ports_on_one_net_fails(tmp_path):
    shorted = tmp_path / "shorted.spice"
    shorted.write_text(RAW.read_text().replace("Y|Y1", "Y|A"))
    with pytest.raises(kpex.ExtractionError, match="A and Y are one net"):
        kpex.convert(kpex.read_spice(shorted), kpex.read_spice(SCHEMATIC))


def test_unlabelled_port_fails(tmp_path):
    unlabelled = tmp_path / "unlabelled.spice"
    unlabelled.write_text(RAW.read_text().replace("Y|Y1", "\\$9"))
    with pytest.raises(kpex.ExtractionError, match="no label for port Y"):
        kpex.convert(kpex.read_spice(unlabelled), kpex.read_spice(SCHEMATIC))


def test_written_netlist_reads_back(tmp_path):
    netlist = kpex.convert(kpex.read_spice(RAW), kpex.read_spice(SCHEMATIC))
    kpex.write_spice(netlist, tmp_path / "buf.spice", ["buf, written by test_kpex"])
    again = kpex.read_spice(tmp_path / "buf.spice")
    assert again.ports == netlist.ports
    assert sum(t.fingers for t in again.transistors) == 6
    assert kpex.net_capacitance(again)["MID"] == pytest.approx(3.75e-15)
