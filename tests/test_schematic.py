"""The cap_array schematic, netlisted with xschem and checked device by device."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alfscpaprims import design

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "xschem_netlist.sh"

PORTS = [
    "TOP",
    "A0", "A1[1:0]", "A2[3:0]", "A3[7:0]", "A4[15:0]", "A5[31:0]", "PROBE_A",
    "B0", "B1[1:0]", "B2[3:0]", "B3[7:0]", "B4[15:0]", "B5[31:0]", "PROBE_B",
    "VSS",
]
HALVES = ("A", "B")
DUMMIES = (design.COLUMNS + 2) * (design.ROWS + 2) - design.COLUMNS * design.ROWS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def expand(name):
    """A1[1:0] becomes A1[1] A1[0], as xschem writes it."""
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not match:
        return [name]
    stem, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if high >= low else 1
    return [f"{stem}[{index}]" for index in range(high, low + step, step)]


def expanded_ports():
    return [node for port in PORTS for node in expand(port)]


def bit_nodes(half, bit):
    width = 2 ** bit
    return expand(f"{half}{bit}" if width == 1 else f"{half}{bit}[{width - 1}:0]")


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_parameters(name, tokens, problems):
    """key=value words of a device line; each other word adds a problem."""
    parameters = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            problems.append(f"{name}: unparsed parameter {token}")
            continue
        parameters[key.lower()] = value
    return parameters


MOS_PARAMETERS = {"w", "l", "ng", "m"}


def subckt_devices(text, cell, ports, problems):
    """The device lines of one subcircuit as (name, nodes, model, parameters, line).

    Problems of the subcircuit, its port order and each line are added to problems; None
    comes back when the subcircuit cannot be found."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        problems.append(f"{len(starts)} .subckt {cell} found, expected one")
        return None
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        problems.append(f".subckt {cell} has no .ends")
        return None
    found = lines[start].split()[2:]
    if [port.lower() for port in found] != [port.lower() for port in ports]:
        problems.append(f"port order differs: {' '.join(found)}")

    devices = []
    names = set()
    for line in lines[start + 1:ends[0]]:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        if len(tokens) < 6 or not tokens[0].lower().startswith("x") or "=" in "".join(tokens[:6]):
            problems.append(f"unparsed line: {line}")
            continue
        name = tokens[0]
        if name.lower() in names:
            problems.append(f"{name} appears twice")
            continue
        names.add(name.lower())
        parameters = parse_parameters(name, tokens[6:], problems)
        if set(parameters) != MOS_PARAMETERS:
            problems.append(f"{name}: parameters {sorted(parameters)}, expected {sorted(MOS_PARAMETERS)}")
        devices.append((name, tuple(tokens[1:5]), tokens[5].lower(), parameters, line))
    return devices


def mos_values(name, parameters, problems):
    """w and l in metres, ng and m of one device line, or None with a problem added."""
    try:
        return (spice_number(parameters.get("w", "")), spice_number(parameters.get("l", "")),
                int(parameters.get("ng", "")), int(parameters.get("m", "")))
    except ValueError:
        problems.append(f"{name}: w, l, ng or m is not a number")
        return None


def match_mos(devices, table, what, length_um, problems):
    """Match device lines against (model, d, g, s, b, width_um, fingers) rows, each row once."""
    expected = [(model, tuple(node.lower() for node in nodes), width, fingers)
                for model, *nodes, width, fingers in table]
    for name, nodes, model, parameters, line in devices:
        nodes = tuple(node.lower() for node in nodes)
        values = mos_values(name, parameters, problems)
        if values is None:
            continue
        width, length, fingers, multiplier = values
        if not math.isclose(length, length_um * 1e-6, rel_tol=1e-9):
            problems.append(f"{name}: l={parameters['l']}, expected {length_um}u")
        if multiplier != 1:
            problems.append(f"{name}: m={multiplier}, expected 1")
        match = next((device for device in expected if device[:2] == (model, nodes)
                      and math.isclose(device[2] * 1e-6, width, rel_tol=1e-9) and device[3] == fingers), None)
        if match is None:
            problems.append(f"{name} matches no device of the {what}: {line}")
        else:
            expected.remove(match)
    for model, nodes, width, fingers in expected:
        problems.append(f"missing {model} d g s b = {' '.join(nodes)}, w={width}u ng={fingers}")
    return problems


def netlist_problems(text, cell="cap_array"):
    """Ways the netlist differs from the SCPA6 cap_array, an empty list when it matches."""
    problems = []
    lines = logical_lines(text)

    # Subcircuit and ports
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        return [f"{len(starts)} .subckt {cell} found, expected one"]
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        return [f".subckt {cell} has no .ends"]
    ports = lines[start].split()[2:]
    if ports != expanded_ports():
        problems.append(f"port order differs: {' '.join(ports)}")

    # Unit lines
    units = []
    names = set()
    for line in lines[start + 1:ends[0]]:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or len(tokens) < 4:
            problems.append(f"unparsed line: {line}")
            continue
        name, plus, minus, model = tokens[:4]
        if model.lower() != "cap_cmim":
            problems.append(f"{name} is a {model}, not a cap_cmim")
            continue
        if name in names:
            problems.append(f"{name} appears twice")
        names.add(name)
        parameters = parse_parameters(name, tokens[4:], problems)
        if set(parameters) != {"w", "l", "mm_ok"}:
            problems.append(f"{name}: parameters {sorted(parameters)}, expected l mm_ok w")
        if "mm_ok" not in parameters:
            problems.append(f"{name}: no mm_ok")
        elif parameters["mm_ok"] != "1":
            problems.append(f"{name}: mm_ok={parameters['mm_ok']}, expected 1")
        for key, unit_um in (("w", design.UNIT_W), ("l", design.UNIT_L)):
            try:
                value = spice_number(parameters.get(key, ""))
            except ValueError:
                problems.append(f"{name}: {key}={parameters.get(key)} is not a number")
                continue
            if not math.isclose(value, unit_um * 1e-6, rel_tol=1e-9):
                problems.append(f"{name}: {key}={parameters[key]}, expected {unit_um}u")
        units.append((plus, minus))

    # Connections
    coded = [minus for plus, minus in units if plus == "TOP"]
    for half in HALVES:
        for bit in range(design.BITS):
            for node in bit_nodes(half, bit):
                if coded.count(node) != 1:
                    problems.append(f"bottom plate {node} has {coded.count(node)} units on TOP, expected 1")
        probes = units.count(("VSS", f"PROBE_{half}"))
        if probes != 1:
            problems.append(f"PROBE_{half} has {probes} units with PLUS on VSS, expected 1")
    expected_coded = {node for half in HALVES for bit in range(design.BITS) for node in bit_nodes(half, bit)}
    for node in sorted(set(coded) - expected_coded):
        problems.append(f"unit from TOP to {node}, which is no bottom-plate port")
    dummies = units.count(("VSS", "VSS"))
    if dummies != DUMMIES:
        problems.append(f"{dummies} dummies with both plates on VSS, expected {DUMMIES}")
    known = len(coded) + dummies + sum(units.count(("VSS", f"PROBE_{half}")) for half in HALVES)
    if known != len(units):
        problems.append(f"{len(units) - known} units connected otherwise")
    total = 2 * 2 ** design.BITS + DUMMIES
    if len(units) != total:
        problems.append(f"{len(units)} cap_cmim units, expected {total}")
    return problems


def reference_netlist(unit="cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1"):
    """A cap_array netlist written by hand, in the form xschem gives."""
    lines = [".subckt cap_array " + " ".join(expanded_ports())]
    for half in HALVES:
        for bit in range(design.BITS):
            for node in bit_nodes(half, bit):
                lines.append(f"XC{node} TOP {node} {unit}")
        lines.append(f"XCP{half} VSS PROBE_{half} {unit}")
    for index in range(DUMMIES):
        lines.append(f"XCD[{index}] VSS VSS {unit}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    return "\n".join(lines) + "\n"


def run_script(cell, outdir, **environment):
    return subprocess.run(["bash", str(SCRIPT), cell, str(outdir)], cwd=ROOT,
                          env={**os.environ, **environment},
                          capture_output=True, text=True, timeout=600)


def netlisted(tmp_path_factory, cell):
    """The cell's schematic netlisted by the project's script, or a test failure."""
    outdir = tmp_path_factory.mktemp("xschem")
    result = run_script(cell, outdir)
    if result.returncode != 0:
        pytest.fail(f"netlisting failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return (outdir / f"{cell}.spice").read_text()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlisted(tmp_path_factory, "cap_array")


# xschem netlist

def test_every_unit_has_mm_ok(netlist):
    units = [line for line in logical_lines(netlist) if " cap_cmim " in line]
    assert units
    assert [line for line in units if not line.endswith(" mm_ok=1")] == []


def test_netlist_matches_cap_array(netlist):
    assert netlist_problems(netlist) == []


def test_port_order(netlist):
    header = next(line for line in logical_lines(netlist) if line.startswith(".subckt")).split()
    assert header[:2] == [".subckt", "cap_array"]
    assert header[2:] == expanded_ports()
    assert len(header[2:]) == 2 + 2 * 2 ** design.BITS


def test_garbled_netlist_is_caught(netlist):
    garbled = netlist.replace(" mm_ok=1", "", 1)
    assert garbled != netlist
    assert any("no mm_ok" in problem for problem in netlist_problems(garbled))


def test_script_fails_for_missing_cell(tmp_path):
    assert run_script("nocell", tmp_path).returncode != 0
    assert not (tmp_path / "nocell.spice").exists()


def test_script_fails_for_wrong_kit(tmp_path):
    kit = tmp_path / "nokit"
    (kit / "ihp-sg13g2").mkdir(parents=True)
    assert run_script("cap_array", tmp_path / "out", PDK_ROOT=str(kit)).returncode != 0
    assert run_script("cap_array", tmp_path / "out", PDK_ROOT=str(tmp_path / "none")).returncode != 0


def test_script_fails_without_xschem(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "dirname", "mkdir", "rm", "cat", "grep"):
        (tools / tool).symlink_to(shutil.which(tool))
    result = run_script("cap_array", tmp_path / "out", PATH=str(tools))
    assert result.returncode != 0
    assert "xschem not found" in result.stderr


# Checker

def test_reference_netlist_passes():
    assert netlist_problems(reference_netlist()) == []
    assert netlist_problems(reference_netlist("cap_cmim w=5.35u l=5.35u mm_ok=1")) == []


@pytest.mark.parametrize("unit, expected", [
    ("cap_cmim w=5.35e-6 l=5.35e-6", "no mm_ok"),
    ("cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=0", "mm_ok=0"),
    ("cap_cmim w=5.3501e-6 l=5.35e-6 mm_ok=1", "w=5.3501e-6"),
    ("cap_cmim w=5.35e-6 l=5.3499e-6 mm_ok=1", "l=5.3499e-6"),
    ("cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1 m=1", "parameters"),
    ("cap_cmim w=5.35x l=5.35e-6 mm_ok=1", "not a number"),
    ("cap_rfcmim w=5.35e-6 l=5.35e-6 mm_ok=1", "not a cap_cmim"),
])
def test_bad_unit_is_caught(unit, expected):
    problems = netlist_problems(reference_netlist(unit))
    assert any(expected in problem for problem in problems), problems


@pytest.mark.parametrize("start, new, expected", [
    ("XCA0 ", None, "A0 has 0 units"),
    ("XCA5[1] ", "XCA5[1] TOP A5[0] cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1", "A5[0] has 2 units"),
    ("XCB3[7] ", "XCB3[7] VSS B3[7] cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1", "B3[7] has 0 units"),
    ("XCA0 ", "XCA0 TOP A6 cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1", "no bottom-plate port"),
    ("XCPA ", "XCPA TOP PROBE_A cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1", "PROBE_A has 0 units"),
    ("XCPB ", "XCPB PROBE_B VSS cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1", "PROBE_B has 0 units"),
    ("XCD[0] ", None, "51 dummies"),
    ("XCD[0] ", "XCD[0] VSS TOP cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1", "connected otherwise"),
    ("XCD[1] ", "XCD[0] VSS VSS cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1", "appears twice"),
    ("XCD[0] ", "XCD[0] VSS", "unparsed line"),
    ("XCD[0] ", "R1 VSS TOP 1k", "unparsed line"),
    ("XCD[0] ", "XCD[0] VSS VSS cap_cmim w=5.35e-6 l=5.35e-6 mm_ok", "unparsed parameter"),
    (".ends", None, "no .ends"),
])
def test_bad_connection_is_caught(start, new, expected):
    problems = netlist_problems(replace_line(reference_netlist(), start, new))
    assert any(expected in problem for problem in problems), problems


def test_extra_dummy_is_caught():
    text = reference_netlist().replace(".ends", "XCD[52] VSS VSS cap_cmim w=5.35e-6 l=5.35e-6 mm_ok=1\n.ends")
    problems = netlist_problems(text)
    assert any("53 dummies" in problem for problem in problems), problems
    assert any("181 cap_cmim units" in problem for problem in problems), problems


@pytest.mark.parametrize("first, second", [("TOP", "A0"), ("A5[31]", "A5[30]"), ("PROBE_A", "B0")])
def test_swapped_ports_are_caught(first, second):
    ports = expanded_ports()
    i, j = ports.index(first), ports.index(second)
    ports[i], ports[j] = ports[j], ports[i]
    text = replace_line(reference_netlist(), ".subckt", ".subckt cap_array " + " ".join(ports))
    assert any("port order" in problem for problem in netlist_problems(text))


@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    reference_netlist().replace("cap_array", "other_cell", 1),
    reference_netlist() + reference_netlist(),
    replace_line(reference_netlist(), ".subckt", ".subckt cap_array " + " ".join(expanded_ports()[:-1])),
])
def test_missing_or_garbled_netlist_is_caught(text):
    assert netlist_problems(text) != []


def test_expand():
    assert expand("A1[1:0]") == ["A1[1]", "A1[0]"]
    assert expand("A0") == ["A0"]
    assert len(expanded_ports()) == 130
