"""The scpa6 schematic: the netlist that xschem writes, checked slice by slice against the unit map."""

import re
from collections import defaultdict

import pytest

from alfscpaprims import centroid, lo_tree
from alfscpaprims import design
from alfscpaprims.scpa6 import schematic
from tests.test_lo_tree import PORTS as TREE_PORTS, ROWS as TREE_ROWS
from tests.test_schematic import (ROOT, expand, expanded_ports, logical_lines, match_mos, netlisted,
                                  replace_line)
from tests.test_tuner import CONTROLS, PORTS as TUNER_PORTS

SYMBOL_PORTS = ["LO_A", "LO_B", f"B[{design.BITS - 1}:0]", "DCA[3:0]", "DFA[6:0]", "DCB[3:0]", "DFB[6:0]",
                "TOP", "PROBE_A", "PROBE_B", "VDD", "VSS"]
PORTS = [node for port in SYMBOL_PORTS for node in expand(port)]
SLICE_PORTS = ["LO", "EN", "OUT", "VDD", "VSS"]
CHILDREN = {
    "switch_slice": SLICE_PORTS,
    "lo_tree": TREE_PORTS,
    "duty_tuner_n": TUNER_PORTS,
    "cap_array": expanded_ports(),
}
COUNTS = {"switch_slice": 2 * 2 ** design.BITS, "lo_tree": 2, "duty_tuner_n": 2, "cap_array": 1}
DECAP = ("sg13_lv_nmos", "VSS", "VDD", "VSS", "VSS", design.DECAP_W, design.DECAP_FINGERS)
HALVES = centroid.HALVES


def sites():
    return centroid.build_map(design.BITS, design.COLUMNS, design.ROWS)


def tree_pin(half, row):
    """Tree B is tree A turned by 180 degrees, so its pin of row r serves row ROWS - 1 - r."""
    leaf_row = row if half == "A" else design.ROWS - 1 - row
    return f"LEAF{design.COLUMNS // 2 * leaf_row}"


# Netlist checker

def subckt(lines, cell):
    """(ports, body lines) of one subcircuit, or None."""
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        return None
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        return None
    return lines[start].split()[2:], lines[start + 1:end]


def instances(body, problems):
    """(name, nodes, cell, parameters, line) of every instance line."""
    found = []
    for line in body:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        count = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        words = tokens[count:]
        if not tokens[0].lower().startswith("x") or count < 3 or any("=" not in word for word in words):
            problems.append(f"unparsed line: {line}")
            continue
        parameters = dict(word.lower().split("=", 1) for word in words)
        found.append((tokens[0], tuple(tokens[1:count - 1]), tokens[count - 1].lower(), parameters, line))
    return found


def scpa6_problems(text, map_sites=None):
    """Ways the netlist differs from scpa6, an empty list when it matches."""
    map_sites = sites() if map_sites is None else map_sites
    problems = []
    lines = logical_lines(text)

    # Subcircuits and ports
    for cell, ports in CHILDREN.items():
        found = subckt(lines, cell)
        if found is None:
            problems.append(f"no single .subckt {cell} with its .ends")
        elif found[0] != ports:
            problems.append(f"{cell} has the pins {' '.join(found[0])}")
    found = subckt(lines, "scpa6")
    if found is None:
        return problems + ["no single .subckt scpa6 with its .ends"]
    ports, body = found
    if ports != PORTS:
        problems.append(f"port order differs: {' '.join(ports)}")

    # Instances by cell
    cells = defaultdict(list)
    decaps = []
    for name, nodes, cell, parameters, line in instances(body, problems):
        if cell == DECAP[0]:
            decaps.append((name, nodes, cell, parameters, line))
        elif cell not in CHILDREN:
            problems.append(f"{name} is a {cell}, which scpa6 does not hold")
        elif len(nodes) != len(CHILDREN[cell]) or parameters:
            problems.append(f"{name} does not fit {cell}: {line}")
        else:
            pins = dict(zip(CHILDREN[cell], nodes))
            cells[cell].append((name, pins))
            supplies = {pin: pins[pin] for pin in ("VDD", "VSS") if pin in pins}
            if any(net != pin for pin, net in supplies.items()):
                problems.append(f"{name}: supplies on {supplies}")
    for cell, count in COUNTS.items():
        if len(cells[cell]) != count:
            problems.append(f"{len(cells[cell])} {cell}, expected {count}")
    if any(len(cells[cell]) != COUNTS[cell] for cell in ("duty_tuner_n", "lo_tree", "cap_array")):
        return problems

    # Tuners and trees
    tuned = {}
    leaves = {}
    for half in HALVES:
        tuners = [(name, pins) for name, pins in cells["duty_tuner_n"] if pins["IN"] == f"LO_{half}"]
        if len(tuners) != 1:
            problems.append(f"{len(tuners)} tuners on LO_{half}, expected 1")
            continue
        name, pins = tuners[0]
        for pin in CONTROLS:
            expected = f"D{pin[1]}{half}[{pin[2:]}]"
            if pins[pin] != expected:
                problems.append(f"{name}: {pin} on {pins[pin]}, expected {expected}")
        tuned[half] = pins["OUT"]
        trees = [(name, pins) for name, pins in cells["lo_tree"] if pins["IN"] == tuned[half]]
        if len(trees) != 1:
            problems.append(f"{len(trees)} trees on the output of tuner {half}, expected 1")
            continue
        leaves[half] = trees[0][1]
    if len(set(tuned.values())) != 2 or set(tuned.values()) & set(PORTS):
        problems.append(f"tuner outputs {tuned}: they must be two nets of their own")
    rows = [pins[pin] for pins in leaves.values() for pin in TREE_ROWS]
    if len(set(rows)) != len(rows) or set(rows) & set(PORTS):
        problems.append(f"tree leaves {rows}: every row must be a net of its own")
    if len(leaves) != len(HALVES):
        return problems

    # Array
    array_name, plates = cells["cap_array"][0]
    for port in ("TOP", "PROBE_A", "PROBE_B", "VSS"):
        if plates[port] != port:
            problems.append(f"{array_name}: {port} on {plates[port]}")
    coded = [net for pin, net in plates.items() if pin not in ("TOP", "PROBE_A", "PROBE_B", "VSS")]
    if len(set(coded)) != len(coded) or set(coded) & set(PORTS):
        problems.append(f"{array_name}: the coded bottom plates are not nets of their own")

    # Slices
    driving = defaultdict(list)
    for name, pins in cells["switch_slice"]:
        driving[pins["OUT"]].append((name, pins))
    for (column, row), site in sorted(map_sites.items()):
        where = f"{site.name} (column {column}, row {row})"
        slices = driving.pop(plates[site.name], [])
        if len(slices) != 1:
            problems.append(f"{len(slices)} slices drive {where}, expected 1")
            continue
        name, pins = slices[0]
        enable = "VDD" if site.bit == centroid.PROBE else f"B[{site.bit}]"
        if pins["EN"] != enable:
            problems.append(f"{name} at {where}: EN on {pins['EN']}, expected {enable}")
        pin = tree_pin(site.half, row)
        if pins["LO"] != leaves[site.half][pin]:
            problems.append(f"{name} at {where}: LO on {pins['LO']}, expected {leaves[site.half][pin]} "
                            f"({pin} of tree {site.half})")
    for net, slices in sorted(driving.items()):
        problems.append(f"{', '.join(name for name, _ in slices)} drive {net}, which is no bottom plate")

    # Decoupling
    for name, nodes, model, parameters, line in decaps:
        if set(parameters) != {"w", "l", "ng", "m"}:
            problems.append(f"{name}: parameters {sorted(parameters)}")
    match_mos(decaps, [DECAP] * design.DECAP_COUNT, "decoupling", design.DECAP_L, problems)
    return problems


def reference_netlist():
    """scpa6 written by hand, in the form xschem gives; nets are named after the tree pins."""
    lines = [".subckt scpa6 " + " ".join(PORTS)]
    for half in HALVES:
        controls = [f"DC{half}[{bit}]" for bit in range(4)] + [f"DF{half}[{bit}]" for bit in range(7)]
        lines.append(f"xtuner{half} LO_{half} {' '.join(controls)} out{half} VDD VSS duty_tuner_n")
        leaves = [f"{half}_{pin}" for pin in TREE_ROWS]
        lines.append(f"xtree{half} out{half} {' '.join(leaves)} VDD VSS lo_tree")
    lines.append("xarray " + " ".join(expanded_ports()) + " cap_array")
    for (column, row), site in sorted(sites().items()):
        enable = "VDD" if site.bit == centroid.PROBE else f"B[{site.bit}]"
        lines.append(f"xs{column}_{row} {site.half}_{tree_pin(site.half, row)} {enable} {site.name} VDD VSS switch_slice")
    for index in range(design.DECAP_COUNT):
        lines.append(f"XMD{index} VSS VDD VSS VSS sg13_lv_nmos w={design.DECAP_W:g}u l={design.DECAP_L:g}u "
                     f"ng={design.DECAP_FINGERS} m=1")
    lines.append(".ends")
    for cell, ports in CHILDREN.items():
        lines += [f".subckt {cell} " + " ".join(ports), ".ends"]
    return "\n".join(lines) + "\n"


# Faults written into a netlist

def slice_line(text, plate):
    """The switch_slice line that drives a bottom plate."""
    return next(line for line in text.splitlines()
                if line.split()[-1:] == ["switch_slice"] and line.split()[3] == plate)


def with_slice(text, plate, lo=None, enable=None):
    old = slice_line(text, plate)
    tokens = old.split()
    tokens[1] = lo or tokens[1]
    tokens[2] = enable or tokens[2]
    return text.replace(old + "\n", " ".join(tokens) + "\n")


def position_of(name):
    return next(position for position, site in sites().items() if site.name == name)


def moved_row(text, name):
    """The slice of one site takes the LO of the next row of its own half."""
    column, row = position_of(name)
    site = sites()[(column, row)]
    other = next(s for (c, r), s in sites().items() if r == (row + 1) % design.ROWS and s.half == site.half)
    return with_slice(text, name, lo=slice_line(text, other.name).split()[1])


def unturned_tree_b(text):
    """Half B's slices take their LO as if tree B were not turned."""
    for (column, row), site in sites().items():
        if site.half == "B":
            text = with_slice(text, site.name, lo=f"B_LEAF{design.COLUMNS // 2 * row}")
    return text


def swapped_plates(text, first, second):
    """The slices of two sites drive each other's bottom plate."""
    lines = {plate: slice_line(text, plate) for plate in (first, second)}
    for plate, other in ((first, second), (second, first)):
        tokens = lines[plate].split()
        tokens[3] = other
        text = text.replace(lines[plate] + "\n", " ".join(tokens) + "\n")
    return text


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlisted(tmp_path_factory, "scpa6")


# xschem netlist

def test_netlist_matches_scpa6(netlist):
    assert scpa6_problems(netlist) == []


def test_port_line(netlist):
    header = next(line for line in logical_lines(netlist) if line.startswith(".subckt scpa6 ")).split()
    assert header[2:] == PORTS
    assert header[4:10] == ["B[5]", "B[4]", "B[3]", "B[2]", "B[1]", "B[0]"]


def test_bus_bits_are_written_as_in_cap_array(netlist):
    # LVS compares both with the layout labels, B[0] and A1[0] alike
    array = next(line for line in logical_lines(netlist) if line.startswith(".subckt cap_array ")).split()
    block = next(line for line in logical_lines(netlist) if line.startswith(".subckt scpa6 ")).split()
    bus_bit = re.compile(r"[A-Z_]+\d*\[\d+\]")
    assert "A1[0]" in array and "B[0]" in block
    assert not [port for port in array + block if "[" in port and not bus_bit.fullmatch(port)]


def test_decaps_follow_design(netlist):
    _, body = subckt(logical_lines(netlist), "scpa6")
    decaps = [line for line in body if " sg13_lv_nmos " in line]
    assert len(decaps) == design.DECAP_COUNT
    assert match_mos(instances(decaps, []), [DECAP] * design.DECAP_COUNT, "decoupling", design.DECAP_L, []) == []


def test_wrong_row_in_the_xschem_netlist_is_caught(netlist):
    problems = scpa6_problems(moved_row(netlist, "A5[0]"))
    assert any("A5[0]" in problem and "LO on" in problem for problem in problems), problems


# Generated files

@pytest.mark.parametrize("suffix, text", [("sch", schematic.schematic_text), ("sym", schematic.symbol_text)])
def test_committed_file_is_what_the_generator_writes(suffix, text):
    committed = (ROOT / "xschem" / f"scpa6.{suffix}").read_text()
    assert committed == text(), "rebuild with python -m alfscpaprims.scpa6.schematic xschem"
    first, second = committed.splitlines()[:2]
    assert first.startswith("v {xschem version=")
    assert "generated by alfscpaprims.scpa6.schematic" in second.lower()


def test_symbol_pin_order():
    symbol = (ROOT / "xschem" / "scpa6.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) ", symbol, re.MULTILINE) == SYMBOL_PORTS


def test_generator_follows_the_turned_tree():
    sources = schematic.lo_sources()
    assert len(sources) == len(sites())
    for (column, row), site in sites().items():
        assert sources[(column, row)] == (site.half, tree_pin(site.half, row)), (column, row)


def test_generator_refuses_a_map_that_does_not_turn():
    changed = dict(sites())
    for column in range(design.COLUMNS):
        site = changed[(column, 0)]
        changed[(column, 0)] = centroid.Site("B" if site.half == "A" else "A", site.bit, site.index)
    with pytest.raises(ValueError):
        schematic.lo_sources(changed)


def test_decap_sizes_come_from_design(monkeypatch):
    monkeypatch.setattr(design, "DECAP_W", 7.5)
    monkeypatch.setattr(design, "DECAP_COUNT", 3)
    text = schematic.schematic_text()
    assert "name=MDECAP[2:0]" in text and "w=7.5u" in text


# Checker

def test_reference_netlist_passes():
    assert scpa6_problems(reference_netlist()) == []


@pytest.mark.parametrize("change, expected", [
    (lambda text: moved_row(text, "A3[5]"), "A3[5] (column"),
    (lambda text: moved_row(text, "B0"), "B0 (column"),
    (lambda text: with_slice(text, "A5[7]", enable="B[4]"), "EN on B[4], expected B[5]"),
    (lambda text: with_slice(text, "B2[1]", enable="B[3]"), "EN on B[3], expected B[2]"),
    (lambda text: with_slice(text, "PROBE_A", enable="B[0]"), "EN on B[0], expected VDD"),
    (lambda text: with_slice(text, "A0", enable="VDD"), "EN on VDD, expected B[0]"),
    (lambda text: swapped_plates(text, "A5[0]", "A4[0]"), "A5[0]"),
    (unturned_tree_b, "of tree B"),
    (lambda text: with_slice(text, "A1[0]", lo="B_LEAF0"), "A1[0]"),
    (lambda text: text.replace("xtreeB outB", "xtreeB outA"), "2 trees on the output of tuner A"),
    (lambda text: text.replace("LO_A DCA[0] DCA[1]", "LO_A DCA[1] DCA[0]"), "DC0 on DCA[1]"),
    (lambda text: text.replace("DFB[6] outB", "DFA[6] outB"), "DF6 on DFA[6]"),
    (lambda text: text.replace(" A_LEAF16 ", " A_LEAF8 "), "every row must be a net of its own"),
    (lambda text: replace_line(text, "xs3_5 ", None), "0 slices drive"),
    (lambda text: text.replace("xs3_5 ", "xs3_5 A_LEAF0 B[0] A0 VDD VSS switch_slice\nxs3_5b ", 1), "2 slices drive A0"),
    (lambda text: replace_line(text, "xs0_0 ", "xs0_0 A_LEAF0 VDD PROBE_A VSS VSS switch_slice"), "supplies"),
    (lambda text: text.replace(" VSS VDD VSS VSS sg13_lv_nmos", " VSS VSS VSS VSS sg13_lv_nmos", 1), "matches no device"),
    (lambda text: replace_line(text, "XMD0 ", None), "missing sg13_lv_nmos"),
    (lambda text: text.replace(f"w={design.DECAP_W:g}u", "w=1u", 1), "matches no device"),
    (lambda text: text.replace(f"l={design.DECAP_L:g}u", "l=0.13u", 1), "expected"),
    (lambda text: text.replace(" m=1\n", " m=1 mult=2\n", 1), "parameters"),
    (lambda text: text.replace("xarray TOP A0", "xarray TOP VSS", 1), "bottom plates"),
    (lambda text: text.replace("xtunerA", "rtunerA", 1), "unparsed line"),
    (lambda text: text.replace("VDD VSS lo_tree", "VDD VSS lo_tree2", 1), "which scpa6 does not hold"),
    (lambda text: text.replace(".subckt lo_tree IN LEAF0 LEAF8", ".subckt lo_tree IN LEAF8 LEAF0"), "lo_tree has the pins"),
])
def test_bad_netlist_is_caught(change, expected):
    text = change(reference_netlist())
    assert text != reference_netlist()
    problems = scpa6_problems(text)
    assert any(expected in problem for problem in problems), problems


@pytest.mark.parametrize("first, second", [("LO_A", "LO_B"), ("B[5]", "B[0]"), ("PROBE_A", "PROBE_B"), ("VDD", "VSS")])
def test_swapped_ports_are_caught(first, second):
    ports = list(PORTS)
    i, j = ports.index(first), ports.index(second)
    ports[i], ports[j] = ports[j], ports[i]
    text = replace_line(reference_netlist(), ".subckt scpa6", ".subckt scpa6 " + " ".join(ports))
    assert any("port order" in problem for problem in scpa6_problems(text))


@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    reference_netlist().replace("scpa6", "other_cell", 1),
    reference_netlist() + reference_netlist(),
    reference_netlist().split(".ends")[0],
    reference_netlist().replace(".subckt switch_slice LO EN OUT VDD VSS\n.ends\n", ""),
    "\n".join(reference_netlist().splitlines()[:40]) + "\n",
])
def test_missing_or_garbled_netlist_is_caught(text):
    assert scpa6_problems(text) != []
