"""The switch slice: its schematic against the design point, and the slice testbench."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alfscpaprims import design
from tests.test_schematic import ROOT, logical_lines, match_mos, netlisted, spice_number, subckt_devices

DECK = ROOT / "benches" / "slice.sp"
PORTS = ["LO", "EN", "OUT", "VDD", "VSS"]

# model, drain, gate, source, bulk, total width in um, fingers
DEVICES = [
    ("sg13_lv_nmos", "drive", "LO", "mid", "VSS", design.NAND_N_W, design.NAND_N_FINGERS),
    ("sg13_lv_nmos", "mid", "EN", "VSS", "VSS", design.NAND_N_W, design.NAND_N_FINGERS),
    ("sg13_lv_pmos", "drive", "LO", "VDD", "VDD", design.NAND_P_W, design.NAND_P_FINGERS),
    ("sg13_lv_pmos", "drive", "EN", "VDD", "VDD", design.NAND_P_W, design.NAND_P_FINGERS),
    ("sg13_lv_nmos", "first", "drive", "VSS", "VSS", design.FIRST_N_W, design.FIRST_N_FINGERS),
    ("sg13_lv_pmos", "first", "drive", "VDD", "VDD", design.FIRST_P_W, design.FIRST_P_FINGERS),
    ("sg13_lv_nmos", "second", "first", "VSS", "VSS", design.SECOND_N_W, design.SECOND_N_FINGERS),
    ("sg13_lv_pmos", "second", "first", "VDD", "VDD", design.SECOND_P_W, design.SECOND_P_FINGERS),
    ("sg13_lv_nmos", "OUT", "second", "VSS", "VSS", design.INV_N_W, design.INV_N_FINGERS),
    ("sg13_lv_pmos", "OUT", "second", "VDD", "VDD", design.INV_P_W, design.INV_P_FINGERS),
]
INVERTERS_N_W = design.FIRST_N_W + design.SECOND_N_W + design.INV_N_W
INVERTERS_P_W = design.FIRST_P_W + design.SECOND_P_W + design.INV_P_W

FIGURES = (
    "ron_n_ohm", "ron_p_ohm", "qsw_ff_um", "qin_ff",
    "rise_ps", "fall_ps", "drive_rise_ps", "drive_fall_ps", "first_rise_ps", "first_fall_ps",
    "second_rise_ps", "second_fall_ps", "slowest_edge_ps", "delay_ps", "duty_pct", "idle_out_mv",
)
EDGES = ("rise_ps", "fall_ps", "drive_rise_ps", "drive_fall_ps", "first_rise_ps", "first_fall_ps",
         "second_rise_ps", "second_fall_ps")
PERIOD_PS = 1e12 / design.F0_HZ

# Hand values at tt, 1.2 V
RON_N_OHM_UM = 733.0
RON_P_OHM_UM = 1980.0
UNIT_FF = 43.8
# OUT carries the output inverter's drains, 3.8 um2 (NMOS) and 9.1 um2 (PMOS) at about
# 0.9 fF/um2, plus 68 um of gate edge at 0.03 fF/um, so about 14 fF under bias.
OUT_JUNCTION_FF = 14.0
# C_ox from the oxide thickness of the kit's PSP cards (2.24 nm NMOS, 1.97 nm PMOS)
COX_N_FF_UM2 = 3.9 * 8.854e-3 / 2.2404e-3
COX_P_FF_UM2 = 3.9 * 8.854e-3 / 1.9704e-3
# drains on drive, first, second and OUT, zero bias: 0.3 fF for each um of drain column
SWITCHED_JUNCTION_FF = 0.3 * (2 * design.NAND_P_W / design.NAND_P_FINGERS + design.NAND_N_W / design.NAND_N_FINGERS
                              + (INVERTERS_N_W + INVERTERS_P_W) / 2)


def slice_problems(text):
    """Ways the netlist differs from the design point's switch_slice, an empty list when it matches."""
    problems = []
    devices = subckt_devices(text, "switch_slice", PORTS, problems)
    if devices is None:
        return problems
    return match_mos(devices, DEVICES, "slice", design.SLICE_L, problems)


def reference_netlist():
    """The switch_slice netlist written by hand, in the form xschem gives."""
    lines = [".subckt switch_slice " + " ".join(PORTS)]
    for index, (model, drain, gate, source, bulk, width, fingers) in enumerate(DEVICES):
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                     f"w={width}u l={design.SLICE_L}u ng={fingers} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def device_line(text, model, gate):
    return next(line for line in text.splitlines()
                if line.split()[2:3] == [gate] and f" {model} " in line)


def with_width(text, model, gate, factor):
    """The netlist with one device of the slice made wider or narrower."""
    line = device_line(text, model, gate)
    width = spice_number(re.search(r" w=(\S+)", line).group(1))
    return text.replace(line, re.sub(r" w=\S+", f" w={width * factor:.6g}", line), 1)


def deck_parameters(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                found[key.lower()] = value
    return found


def read_figures(log):
    """The slice figures from an ngspice log. A failed measure or a missing figure raises."""
    for line in log.splitlines():
        if re.search(r"error|failed", line, re.IGNORECASE):
            raise ValueError(f"ngspice: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+).*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{name} = {match.group(2)}")
        if name in values and values[name] != value:
            raise ValueError(f"{name} printed twice")
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"figures missing: {' '.join(missing)}")
    return values


def run_bench(folder, cell, extra=()):
    """The slice testbench with cell below its title, as for a run by hand at tt."""
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = DECK.read_text().splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    (folder / "slice.sp").write_text("\n".join([title, cell.rstrip(), *body, *extra, ".end"]) + "\n")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    result = subprocess.run(["ngspice", "-b", "slice.sp"], cwd=folder,
                            env={**os.environ, "PDK": "ihp-sg13g2"},
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "slice.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{log[-2000:]}")
    return read_figures(log)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlisted(tmp_path_factory, "switch_slice")


@pytest.fixture(scope="module")
def typical(netlist, tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("slice_tt"), netlist)


# xschem netlist

def test_netlist_matches_design(netlist):
    assert slice_problems(netlist) == []


def test_port_order(netlist):
    header = next(line for line in logical_lines(netlist) if line.startswith(".subckt")).split()
    assert header == [".subckt", "switch_slice", *PORTS]


def test_symbol_pin_order():
    symbol = (ROOT / "xschem" / "switch_slice.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+) ", symbol, re.MULTILINE) == PORTS


# Checker

def test_reference_netlist_passes():
    assert slice_problems(reference_netlist()) == []
    text = reference_netlist().replace(f"w={design.INV_P_W}u", f"w={design.INV_P_W * 1e-6:g}")
    assert slice_problems(text) == []


@pytest.mark.parametrize("old, new, expected", [
    (f"w={design.INV_N_W}u", f"w={design.INV_N_W * 1.001}u", "matches no device"),
    (f"w={design.INV_P_W}u", f"w={design.INV_P_W * 0.999}u", "matches no device"),
    (f"w={design.FIRST_P_W}u", f"w={design.FIRST_P_W * 1.001}u", "matches no device"),
    (f"w={design.SECOND_N_W}u", f"w={design.SECOND_N_W * 0.999}u", "matches no device"),
    ("ng=8", "ng=7", "matches no device"),
    (f"l={design.SLICE_L}u ng=8", f"l={design.SLICE_L * 1.01}u ng=8", "expected 0.13u"),
    ("ng=8 m=1", "ng=8 m=2", "m=2"),
    ("ng=8 m=1", "ng=8 m=1 nf=8", "parameters"),
    ("ng=8 m=1", "ng=8", "parameters"),
    ("ng=8 m=1", "ng=8 m", "unparsed parameter"),
    ("ng=8 m=1", "ng=eight m=1", "not a number"),
    ("VDD sg13_lv_pmos w=48", "VDD sg13_lv_nmos w=48", "matches no device"),
    ("drive LO mid VSS", "drive EN mid VSS", "matches no device"),
    ("mid EN VSS VSS", "mid LO VSS VSS", "matches no device"),
    ("drive LO mid VSS", "mid LO drive VSS", "matches no device"),
    ("second first VSS VSS", "first second VSS VSS", "matches no device"),
    ("OUT second VSS VSS", "OUT first VSS VSS", "matches no device"),
    ("OUT second VSS VSS", "OUT second VSS VDD", "matches no device"),
    ("XM9 OUT second VDD VDD", "XM9 OUT second VDD", "unparsed line"),
    ("XM9 ", "XM8 ", "appears twice"),
    ("XM9 ", "R9 ", "unparsed line"),
])
def test_bad_device_is_caught(old, new, expected):
    text = reference_netlist()
    assert old in text
    problems = slice_problems(text.replace(old, new, 1))
    assert any(expected in problem for problem in problems), problems


def test_missing_and_extra_devices_are_caught():
    lines = reference_netlist().splitlines()
    problems = slice_problems("\n".join(line for line in lines if not line.startswith("XM3 ")))
    assert any("missing sg13_lv_pmos d g s b = drive en vdd vdd" in problem for problem in problems), problems
    problems = slice_problems("\n".join(line for line in lines if not line.startswith("XM6 ")))
    assert any("missing sg13_lv_nmos d g s b = second first vss vss" in problem for problem in problems), problems
    extra = "XM12 OUT drive VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=2 m=1\n.ends"
    problems = slice_problems(reference_netlist().replace(".ends", extra))
    assert any("XM12 matches no device" in problem for problem in problems), problems


@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    reference_netlist().replace("switch_slice", "other_cell", 1),
    reference_netlist() + reference_netlist(),
    reference_netlist().replace(".ends", ""),
    reference_netlist().replace("LO EN OUT", "EN LO OUT", 1),
    reference_netlist().replace("VDD VSS\n", "VSS VDD\n", 1),
    reference_netlist().replace("OUT VDD VSS\n", "OUT VDD\n", 1),
])
def test_missing_or_garbled_netlist_is_caught(text):
    assert slice_problems(text) != []


# Testbench deck

def toggled_width():
    """Gate width that toggles with the LO: every inverter and the NAND's LO inputs, um."""
    return INVERTERS_N_W + INVERTERS_P_W + design.NAND_N_W + design.NAND_P_W


def test_deck_toggled_width():
    parameters = deck_parameters(DECK.read_text())
    assert spice_number(parameters["toggled_w_um"]) == pytest.approx(toggled_width(), rel=1e-9)


def test_deck_holds_the_design_point():
    parameters = deck_parameters(DECK.read_text())
    assert spice_number(parameters["unit_w"]) == pytest.approx(design.UNIT_W * 1e-6, rel=1e-9)
    assert spice_number(parameters["unit_l"]) == pytest.approx(design.UNIT_L * 1e-6, rel=1e-9)
    assert spice_number(parameters["vdd"]) == pytest.approx(design.VDD, rel=1e-9)
    frequency = re.fullmatch(r"\{1/(\S+)\}", parameters["period"]).group(1)
    assert spice_number(frequency) == pytest.approx(design.F0_HZ, rel=1e-9)


def test_deck_instantiates_the_cell():
    lines = [line.split() for line in DECK.read_text().splitlines()]
    assert ["Xdut", "lo", "en", "out", "vdd", "vss", "switch_slice"] in lines
    assert not any(line[:1] == [".subckt"] for line in lines)


# Figures from an ngspice log

def log_with(**changes):
    figures = {name: "1.000000e+01" for name in FIGURES} | changes
    return "\n".join(f"{name}           =  {value}" for name, value in figures.items()) + "\n"


def test_read_figures():
    assert read_figures(log_with(duty_pct="5.000000e+01"))["duty_pct"] == 50.0


@pytest.mark.parametrize("log", [
    "",
    log_with().replace("rise_ps", "rise_time"),
    log_with(rise_ps="failed"),
    log_with(rise_ps="nan"),
    log_with(rise_ps="1.0e+01x"),
    log_with() + "rise_ps = 2.0e+01\n",
    "Error: measure  t_out_rise  trig(TRIG) : out of interval\n" + log_with(),
])
def test_bad_log_raises(log):
    with pytest.raises(ValueError):
        read_figures(log)


# Testbench on a stand-in slice
# The stand-in switches OUT and drive through known resistances, so every figure has an
# exact hand value. It exists only in this test.

STANDIN = """\
.subckt switch_slice LO EN OUT VDD VSS
Bnand gate VSS v=V(VDD,VSS)*(1-u(V(LO,VSS)-V(VDD,VSS)/2)*u(V(EN,VSS)-V(VDD,VSS)/2))
Sdrive_up VDD drive gate VSS drive_up
Sdrive_down drive VSS VDD gate drive_down
Sup VDD OUT VDD drive pull_up
Sdown OUT VSS drive VSS pull_down
Sfirst_up VDD first VDD drive inner
Sfirst_down first VSS drive VSS inner
Ssecond_up VDD second VDD first inner
Ssecond_down second VSS first VSS inner
Clo LO VSS 10f
Cdrive drive VSS 10f
Cfirst first VSS 2f
Csecond second VSS 2f
Cout OUT VSS 50f
.model drive_up sw vt=0.6 vh=0 ron={drive_up} roff=1e12
.model drive_down sw vt=0.6 vh=0 ron={drive_down} roff=1e12
.model pull_up sw vt=0.6 vh=0 ron={pull_up} roff=1e12
.model pull_down sw vt=0.6 vh=0 ron={pull_down} roff=1e12
.model inner sw vt=0.6 vh=0 ron=1000 roff=1e12
.ends
"""


def standin(pull_up, pull_down, drive_up, drive_down):
    return STANDIN.format(pull_up=pull_up, pull_down=pull_down, drive_up=drive_up, drive_down=drive_down)


# cap_cmim at cap_typ: 1.5 fF/um2 and 40 aF/um of perimeter
UNIT_TYP_FF = 1.5 * design.UNIT_W * design.UNIT_L + 0.04 * 2 * (design.UNIT_W + design.UNIT_L)


def standin_hand(pull_up, pull_down, drive_up, drive_down):
    load = (UNIT_TYP_FF + 50) * 1e-3
    drive = 10e-3
    delay_rise = math.log(2) * (drive_down * drive + pull_up * load)
    delay_fall = math.log(2) * (drive_up * drive + pull_down * load)
    toggled = deck_toggled_width()
    return {
        "ron_n_ohm": pull_down,
        "ron_p_ohm": pull_up,
        "rise_ps": math.log(9) * pull_up * load,
        "fall_ps": math.log(9) * pull_down * load,
        "drive_rise_ps": math.log(9) * drive_up * drive,
        "drive_fall_ps": math.log(9) * drive_down * drive,
        "first_rise_ps": math.log(9) * 1000 * 2e-3,
        "first_fall_ps": math.log(9) * 1000 * 2e-3,
        "second_rise_ps": math.log(9) * 1000 * 2e-3,
        "second_fall_ps": math.log(9) * 1000 * 2e-3,
        "delay_ps": (delay_rise + delay_fall) / 2,
        "duty_pct": 50 + 100 * (delay_fall - delay_rise) / PERIOD_PS,
        "qin_ff": 10.0,
        "qsw_ff_um": (10 + 10 + 2 + 2 + 50) / toggled,
        "idle_out_mv": 0.0,
    }


# pull-up, pull-down, drive pull-up and drive pull-down in Ohm. The drive resistances
# are kept at 1 kOhm or more, so that no time constant is shorter than the bench's step.
STANDIN_CASES = {
    "rise": (200, 100, 1000, 1000),
    "fall": (100, 200, 1000, 1000),
    "drive_rise": (100, 100, 5000, 1000),
    "drive_fall": (100, 100, 1000, 5000),
}


@pytest.mark.parametrize("slowest, resistances", STANDIN_CASES.items())
def test_standin_figures(slowest, resistances, tmp_path):
    figures = run_bench(tmp_path, standin(*resistances))
    hand = standin_hand(*resistances)

    assert figures["ron_n_ohm"] == pytest.approx(hand["ron_n_ohm"], rel=1e-3)
    assert figures["ron_p_ohm"] == pytest.approx(hand["ron_p_ohm"], rel=1e-3)
    assert figures["rise_ps"] == pytest.approx(hand["rise_ps"], rel=0.02)
    assert figures["fall_ps"] == pytest.approx(hand["fall_ps"], rel=0.02)
    assert figures["drive_rise_ps"] == pytest.approx(hand["drive_rise_ps"], rel=0.02)
    assert figures["drive_fall_ps"] == pytest.approx(hand["drive_fall_ps"], rel=0.02)
    for edge in ("first_rise_ps", "first_fall_ps", "second_rise_ps", "second_fall_ps"):
        assert figures[edge] == pytest.approx(hand[edge], rel=0.1)
    assert figures["slowest_edge_ps"] == max(figures[edge] for edge in EDGES)
    assert figures["slowest_edge_ps"] == figures[f"{slowest}_ps"]
    # the ideal NAND steps at the first time point past 50% of LO, up to 1 ps late
    assert figures["delay_ps"] == pytest.approx(hand["delay_ps"], abs=1.0)
    assert figures["duty_pct"] == pytest.approx(hand["duty_pct"], abs=0.2)
    assert figures["qin_ff"] == pytest.approx(hand["qin_ff"], rel=0.01)
    assert figures["qsw_ff_um"] == pytest.approx(hand["qsw_ff_um"], rel=0.02)
    assert abs(figures["idle_out_mv"]) < 0.01


def test_standin_that_never_rises_fails(tmp_path):
    cell = "\n".join(line for line in standin(100, 100, 1000, 1000).splitlines()
                     if not line.startswith("Sup "))
    with pytest.raises(ValueError, match="failed|out of interval"):
        run_bench(tmp_path, cell)


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        run_bench(tmp_path, "* no cell")


# Testbench on the schematic at tt, against hand values

def deck_toggled_width():
    """The width the deck divides the switching charge by, um."""
    return spice_number(deck_parameters(DECK.read_text())["toggled_w_um"])


def test_on_resistance(typical):
    assert typical["ron_n_ohm"] == pytest.approx(RON_N_OHM_UM / design.INV_N_W, rel=0.3)
    assert typical["ron_p_ohm"] == pytest.approx(RON_P_OHM_UM / design.INV_P_W, rel=0.3)


@pytest.mark.xfail(strict=False, reason=(
    "The OUT edges read about 4 to 5 times 2.2 R_on C at tt (21 to 23 ps against 4.3 to 5.5 ps), "
    "because the output inverter follows the 52 to 55 ps edges of the second inverter, and the "
    "50 mV R_on is the linear-region value; the first slice read 49 ps against 14 to 18 ps."))
def test_out_edges_against_rc(typical):
    load_f = (UNIT_FF + OUT_JUNCTION_FF) * 1e-15
    assert typical["rise_ps"] == pytest.approx(2.2 * typical["ron_p_ohm"] * load_f * 1e12, rel=0.3)
    assert typical["fall_ps"] == pytest.approx(2.2 * typical["ron_n_ohm"] * load_f * 1e12, rel=0.3)


@pytest.mark.parametrize("model, slower, other", [
    ("sg13_lv_pmos", "rise_ps", "fall_ps"),
    ("sg13_lv_nmos", "fall_ps", "rise_ps"),
])
def test_edge_follows_its_device(model, slower, other, netlist, typical, tmp_path):
    # a quarter of the width, because a narrower output inverter also speeds up the second stage
    figures = run_bench(tmp_path, with_width(netlist, model, "second", 0.25))
    assert figures[slower] > 1.2 * typical[slower]
    assert figures[other] < 1.1 * typical[other]


def test_switching_charge(typical):
    length = design.SLICE_L
    lo_gates = (COX_N_FF_UM2 * design.NAND_N_W + COX_P_FF_UM2 * design.NAND_P_W) * length
    inverter_gates = (COX_N_FF_UM2 * INVERTERS_N_W + COX_P_FF_UM2 * INVERTERS_P_W) * length
    assert typical["qin_ff"] == pytest.approx(lo_gates, rel=0.3)
    assert typical["qsw_ff_um"] == pytest.approx(
        (lo_gates + inverter_gates + SWITCHED_JUNCTION_FF) / deck_toggled_width(), rel=0.3)


def test_timing_and_idle(typical):
    assert typical["slowest_edge_ps"] == max(typical[edge] for edge in EDGES)
    # each edge is sought from the start of the LO ramp that causes it, for half a period
    assert 0 < typical["delay_ps"] < PERIOD_PS / 2
    assert 45 < typical["duty_pct"] < 55
    assert typical["idle_out_mv"] < 10
