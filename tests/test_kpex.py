import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from alfscpaprims import kpex

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "kpex_buf_schematic.spice"
RAW = CASES / "kpex_buf_raw.spice"
MAGIC = CASES / "kpex_buf_magic.spice"
PAIR = CASES / "kpex_pair_schematic.spice"
PAIR_RAW = CASES / "kpex_pair_raw.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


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


def finger(name, drain="Y", gate="G", source="VSS", bulk="VSS", model="sg13_lv_nmos", w=1e-6, l=0.13e-6,
           ad=0.19e-12, as_=0.34e-12):
    return kpex.Transistor(name, drain, gate, source, bulk, model,
                           {"w": w, "l": l, "ad": ad, "as": as_, "pd": 1.38e-6, "ps": 2.68e-6})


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
        kpex.flat_layout(tmp_path / "bare.gds", tmp_path / "copy.gds", "buf")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="no such netlist"):
        kpex.read_spice(tmp_path / "none.spice")


@pytest.mark.parametrize("line", ["Q1 a b c npn13G2", "C1 a b 1.2xf", "X1 a b c sg13_lv_nmos w=1u l=0.13u",
                                  "X1 a b c d nokit_nmos w=1u l=0.13u", ".include other.lib",
                                  "X1 a b c d sg13_lv_nmos w=1u", "X2 a b c cap_cmim w=5u l=5u",
                                  "X3 a cap_cmim l=5u w=5u", "X4 a b cap_cmim w=5u"])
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


def test_netlist_cut_inside_a_device_fails(tmp_path):
    lines = PAIR_RAW.read_text().splitlines()
    cut = next(index for index, line in enumerate(lines) if line.startswith("X$5"))
    path = tmp_path / "cut.spice"
    path.write_text("\n".join(lines[:cut]) + "\nX$5 \\$9 \\$4\n")
    with pytest.raises(kpex.ExtractionError):
        kpex.read_spice(path)


def test_hierarchy_in_a_flat_netlist_fails():
    with pytest.raises(kpex.ExtractionError, match="subcircuits in a flat netlist"):
        kpex.read_spice(PAIR)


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


# merging fingers

def test_fingers_merge_with_m_and_flipped_drain():
    netlist = kpex.convert(kpex.read_spice(RAW), kpex.read_spice(SCHEMATIC))
    assert netlist.ports == ["A", "Y", "VDD", "VSS"]
    devices = {t.name: t for t in netlist.transistors}
    assert sorted(devices) == ["XMN1", "XMN2", "XMP1", "XMP2"]
    inverter = devices["XMN2"]
    assert (inverter.drain, inverter.gate, inverter.source, inverter.bulk) == ("Y", "mid", "VSS", "VSS")
    # each finger's own width, two of them, and a finger's mean junctions (the second finger is flipped)
    assert inverter.params["w"] == pytest.approx(1e-6)
    assert inverter.params["m"] == 2 and inverter.params["ng"] == 1
    assert inverter.params["ad"] == pytest.approx(1.9e-13)
    assert inverter.params["as"] == pytest.approx(3.4e-13)
    assert inverter.params["pd"] == pytest.approx(1.38e-6)
    assert inverter.params["ps"] == pytest.approx(2.68e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_fingers_merge_in_either_order(order):
    fingers = [finger("X1"), finger("X2", drain="VSS", source="Y", ad=0.34e-12, as_=0.19e-12),
               finger("X3", ad=0.25e-12, as_=0.3e-12)][::order]
    merged = kpex.merge_fingers(fingers)
    assert len(merged) == 1
    device = merged[0]
    assert device.name == "X1" and (device.drain, device.source) == ("Y", "VSS")
    assert device.params["m"] == 3 and device.params["w"] == pytest.approx(1e-6)
    assert device.params["ad"] == pytest.approx((0.19 + 0.19 + 0.25) / 3 * 1e-12)
    assert device.params["as"] == pytest.approx((0.34 + 0.34 + 0.3) / 3 * 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_fingers_just_unequal_stay_apart_in_either_order(order):
    fingers = [finger("X1"), finger("X2", w=1.001e-6), finger("X3")][::order]
    merged = {t.name: t for t in kpex.merge_fingers(fingers)}
    assert sorted(merged) == ["X1", "X2"]
    assert merged["X1"].params["m"] == 2 and merged["X1"].params["w"] == pytest.approx(1e-6)
    assert merged["X2"].params["m"] == 1 and merged["X2"].params["w"] == pytest.approx(1.001e-6)


@pytest.mark.parametrize("change", [{"l": 0.131e-6}, {"model": "sg13_lv_pmos"}, {"gate": "H"},
                                    {"drain": "Z"}, {"source": "VDD"}, {"bulk": "VDD"}])
def test_fingers_that_differ_never_merge(change):
    other = replace(finger("X2"), **{key: value for key, value in change.items() if key != "l"})
    if "l" in change:
        other.params["l"] = change["l"]
    assert len(kpex.merge_fingers([finger("X1"), other])) == 2
    assert len(kpex.merge_fingers([other, finger("X1")])) == 2


def test_ng_form_sums_the_fingers():
    merged = kpex.merge_fingers([finger("X1"), finger("X2", drain="VSS", source="Y", ad=0.34e-12, as_=0.19e-12)],
                                form="ng")
    device, = merged
    assert device.params["ng"] == 2 and device.params["m"] == 1
    assert device.params["w"] == pytest.approx(2e-6)
    assert device.params["ad"] == pytest.approx(0.38e-12)
    assert device.params["as"] == pytest.approx(0.68e-12)


def test_merged_form_merges_again_to_itself():
    once = kpex.merge_fingers([finger("X1"), finger("X2"), finger("X3", ad=0.31e-12)])
    twice = kpex.merge_fingers(once)
    assert twice[0].params == pytest.approx(once[0].params)
    as_ng = kpex.merge_fingers(once, form="ng")[0]
    assert as_ng.params["ng"] == 3 and as_ng.params["w"] == pytest.approx(3e-6)
    assert as_ng.params["ad"] == pytest.approx((0.19 + 0.19 + 0.31) * 1e-12)


def test_unknown_form_fails():
    with pytest.raises(kpex.ExtractionError, match="form"):
        kpex.merge_fingers([finger("X1")], form="nf")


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


def test_port_on_two_nets_fails(tmp_path):
    split = tmp_path / "split.spice"
    split.write_text(RAW.read_text().replace("X$3 VSS \\$4 Y|Y1", "X$3 VSS \\$4 Y"))
    with pytest.raises(kpex.ExtractionError, match="port Y is more than one net"):
        kpex.convert(kpex.read_spice(split), kpex.read_spice(SCHEMATIC))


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


# a hierarchical schematic and a MIM unit

def test_schematic_flattens_with_signoff_names():
    schematic = kpex.read_schematic(PAIR, "pair")
    assert schematic.ports == ["A", "Z", "TOP", "VDD", "VSS"]
    nets = {t.name: (t.drain, t.gate, t.source, t.bulk) for t in schematic.transistors}
    assert nets["x1_XMN1"] == ("x1_mid", "A", "VSS", "VSS")
    assert nets["x2_XMP2"] == ("Z", "x2_mid", "VDD", "VDD")
    assert nets["x1_XMN2"][0] == "Y1"
    assert [(c.top, c.bottom) for c in schematic.mims] == [("TOP", "Z")]


def test_schematic_with_wrong_node_count_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR.read_text().replace("x2 Y1 Z VDD VSS buf", "x2 Y1 Z VDD buf"))
    with pytest.raises(kpex.ExtractionError, match="x2 has 3 nodes"):
        kpex.read_schematic(path, "pair")


def test_missing_schematic_cell_fails():
    with pytest.raises(kpex.ExtractionError, match="no subcircuit scpa6"):
        kpex.read_schematic(PAIR, "scpa6")


def test_hierarchical_pair_converts():
    netlist = kpex.convert(kpex.read_spice(PAIR_RAW), kpex.read_schematic(PAIR, "pair"))
    assert netlist.ports == ["A", "Z", "TOP", "VDD", "VSS"]
    devices = {t.name: t for t in netlist.transistors}
    assert len(devices) == 8
    assert (devices["x2_XMN2"].drain, devices["x2_XMN2"].gate) == ("Z", "x2_mid")
    assert devices["x2_XMN2"].params["m"] == 2
    assert (devices["x1_XMP1"].drain, devices["x1_XMP1"].gate) == ("x1_mid", "A")
    mim, = netlist.mims
    assert (mim.top, mim.bottom) == ("TOP", "Z")
    assert mim.params["mm_ok"] == 1
    capacitors = {(a, b): value for a, b, value in netlist.capacitors}
    assert capacitors[("Y1", "x2_mid")] == pytest.approx(0.25e-15)


def test_written_mim_carries_mm_ok(tmp_path):
    netlist = kpex.convert(kpex.read_spice(PAIR_RAW), kpex.read_schematic(PAIR, "pair"))
    kpex.write_spice(netlist, tmp_path / "pair.spice", ["pair, written by test_kpex"])
    lines = [line for line in (tmp_path / "pair.spice").read_text().splitlines() if "cap_cmim" in line]
    assert lines == ["XC1 TOP Z cap_cmim w=5.35u l=5.35u m=1 mm_ok=1"]


def test_missing_device_fails(tmp_path):
    lines = PAIR_RAW.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("X$7 "))
    path = tmp_path / "missing.spice"
    path.write_text("\n".join(lines[:start] + lines[start + 2:]) + "\n")
    with pytest.raises(kpex.ExtractionError, match="does not match"):
        kpex.convert(kpex.read_spice(path), kpex.read_schematic(PAIR, "pair"))


def test_missing_mim_fails(tmp_path):
    path = tmp_path / "missing.spice"
    path.write_text("\n".join(line for line in PAIR_RAW.read_text().splitlines() if "cap_cmim" not in line) + "\n")
    with pytest.raises(kpex.ExtractionError, match="does not match"):
        kpex.convert(kpex.read_spice(path), kpex.read_schematic(PAIR, "pair"))


def test_mims_are_never_merged():
    raw = kpex.read_spice(PAIR_RAW)
    raw.mims.append(replace(raw.mims[0], name="X$14"))
    schematic = kpex.read_schematic(PAIR, "pair")
    schematic.mims.append(replace(schematic.mims[0], name="XC2"))
    netlist = kpex.convert(raw, schematic)
    assert len(netlist.mims) == 2


def test_net_without_device_gets_a_safe_name():
    netlist = kpex.convert(kpex.read_spice(PAIR_RAW), kpex.read_schematic(PAIR, "pair"))
    names = {node for first, second, _ in netlist.capacitors for node in (first, second)}
    assert "kpex__17" in names
    assert all(re.fullmatch(r"[A-Za-z0-9_\[\]]+", name) for name in names)


def test_merge_refuses_resistors(tmp_path):
    with pytest.raises(kpex.ExtractionError, match="resistors"):
        kpex.merge_netlist(MAGIC, tmp_path / "merged.spice", "m")


# the merged forms in the kit's model: gate capacitance of one device of two 2.5 um fingers

GATE_DECK = """gate capacitance of two fingers, {form}
.lib cornerMOSlv.lib mos_tt
.include dut.spice
Xdut d g s b dut
Vg g 0 dc 0 ac 1
Vd d 0 0
Vs s 0 0
Vb b 0 0
.ac lin 1 1g 1g
.control
run
print imag(i(vg))/(2*pi*1e9)
.endc
.end
"""


def gate_capacitance(tmp_path, netlist, form):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / form
    folder.mkdir()
    kpex.write_spice(netlist, folder / "dut.spice", [f"gate capacitance case, {form}"])
    (folder / "deck.sp").write_text(GATE_DECK.format(form=form))
    spiceinit = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"=\s*([-0-9.eE+]+)", result.stdout)
    assert values, result.stdout
    # the source current flows out of the gate
    return -float(values[-1])


def test_gate_capacitance_of_merged_forms_against_hand_calculation(tmp_path):
    fingers = [finger("X1", drain="d", gate="g", source="s", bulk="b", w=2.5e-6),
               finger("X2", drain="s", gate="g", source="d", bulk="b", w=2.5e-6, ad=0.34e-12, as_=0.19e-12)]
    case = kpex.Netlist("dut", ["d", "g", "s", "b"])
    apart = gate_capacitance(tmp_path, replace(case, transistors=[replace(t, params=t.params | {"ng": 1, "m": 1})
                                                                   for t in fingers]), "apart")
    merged = gate_capacitance(tmp_path, replace(case, transistors=kpex.merge_fingers(fingers)), "m")
    folded = gate_capacitance(tmp_path, replace(case, transistors=kpex.merge_fingers(fingers, "ng")), "ng")

    # a 2.5 um finger at L = 0.13 um holds a few fF of gate
    assert 2e-15 < apart < 10e-15
    assert merged == pytest.approx(apart, rel=1e-6)
    # The model card sets the outer fringe cfrw = 2e-16 / ng (F per um of finger width, on each
    # side of the gate), so one device of ng = 2 has half the fringe of two devices of one finger:
    # 2 sides x 2e-16 F/um x 2.5 um x (2 - 1) = 1.0 fF less.
    assert apart - folded == pytest.approx(1.0e-15, rel=0.15)


def test_written_mims_vary_between_seeds(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = kpex.convert(kpex.read_spice(PAIR_RAW), kpex.read_schematic(PAIR, "pair"))
    unit = netlist.mims[0]
    case = kpex.Netlist("units", ["t1", "t2"], mims=[replace(unit, name="XC1", top="t1", bottom="0"),
                                                    replace(unit, name="XC2", top="t2", bottom="0")])
    values = []
    for seed in (1, 2):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        kpex.write_spice(case, folder / "units.spice", ["two MIM units as kpex writes them"])
        (folder / "deck.sp").write_text(
            f"two units under mismatch\n.lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch\n"
            f".options seed={seed}\n.include units.spice\nX1 t1 t2 units\n"
            "V1 t1 0 dc 0 ac 1\nV2 t2 0 dc 0 ac 1\n.ac lin 1 100meg 100meg\n"
            ".control\nrun\nprint abs(i(v1))/(2*pi*100e6) abs(i(v2))/(2*pi*100e6)\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        found = re.findall(r"=\s*([0-9.eE+-]+)", result.stdout)
        assert len(found) >= 2, result.stdout
        values.append([float(value) for value in found[-2:]])
    # a 5.35 um unit holds about 43.8 fF, and each seed draws other units
    for pair in values:
        for value in pair:
            assert value == pytest.approx(43.8e-15, rel=0.03)
    assert values[0] != values[1]
    assert values[0][0] != values[0][1]
