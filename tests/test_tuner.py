"""The duty-cycle tuners: eq. 3.16, the sizes, the schematics and the drawn devices."""

import math
import re
import subprocess
import sys
from dataclasses import replace

import klayout.db as db
import pytest

from alfscpaprims import tech, tuner
from alfscpaprims.devices import MIN_FINGER, Mos, box
from alfscpaprims import design
from alfscpaprims.tuner import equal_step_sizes, sized_mos, tuner_sizes
from tests.test_schematic import ROOT, logical_lines, mos_values, netlisted, spice_number, subckt_devices

PORTS = ["IN", "DC0", "DC1", "DC2", "DC3", "DF0", "DF1", "DF2", "DF3", "DF4", "DF5", "DF6",
         "OUT", "VDD", "VSS"]
CONTROLS = PORTS[1:12]


def connections(kind):
    """Drain, gate, source and body of every device of one tuner."""
    tuned, far = ("VSS", "VDD") if kind == "n" else ("VDD", "VSS")
    series, pull = ("MNC", "MPC") if kind == "n" else ("MPC", "MNC")
    fine_series, fine_pull = ("MNF", "MPF") if kind == "n" else ("MPF", "MNF")
    found = {
        series: ("XC", "IN", "SC", tuned),
        pull: ("XC", "IN", far, far),
        "MR1N": ("YC", "XC", "VSS", "VSS"),
        "MR1P": ("YC", "XC", "VDD", "VDD"),
        fine_series: ("XF", "YC", "SF", tuned),
        fine_pull: ("XF", "YC", far, far),
        "MR2N": ("OUT", "XF", "VSS", "VSS"),
        "MR2P": ("OUT", "XF", "VDD", "VDD"),
    }
    for prefix, node, controls in (("MSC", "SC", CONTROLS[:4]), ("MSF", "SF", CONTROLS[4:])):
        found[f"{prefix}0"] = (node, far, tuned, tuned)
        for index, control in enumerate(controls, start=1):
            found[f"{prefix}{index}"] = (node, control, tuned, tuned)
    return found


def expected_devices(kind, sizes=None):
    """name: (model, nodes, total width um, L um, fingers) as the generator draws them."""
    sizes = sizes or tuner_sizes(kind)
    nodes = connections(kind)
    return {name: (mos.model, nodes[name], mos.total_width, mos.length, mos.fingers)
            for name, mos in sizes.devices()}


# eq. 3.16

def test_thesis_example():
    assert equal_step_sizes(5, 1, 6) == [5, 1, 1.5, 2.5, 5, 15]


@pytest.mark.parametrize("first, second, count", [(5, 1, 5), (5, 1, 6), (11, 1, 8), (20, 3, 7)])
def test_steps_are_equal(first, second, count):
    sizes = equal_step_sizes(first, second, count)
    totals = [sum(sizes[:index + 1]) for index in range(count)]
    steps = [1 / totals[index - 1] - 1 / totals[index] for index in range(1, count)]
    assert steps == pytest.approx([steps[0]] * len(steps), rel=1e-12)


@pytest.mark.parametrize("first, second, count", [(5, 1, 7), (1, 1, 3), (2, 3, 3), (5, 5, 3)])
def test_runaway_raises(first, second, count):
    with pytest.raises(ValueError, match="runs away"):
        equal_step_sizes(first, second, count)


def test_last_step_before_runaway():
    # n_5 equals S_5 = 15, so there are six sizes and no seventh
    assert len(equal_step_sizes(5, 1, 6)) == 6
    assert equal_step_sizes(5.001, 1, 7)[-1] > 0


@pytest.mark.parametrize("first, second, count", [
    (0, 1, 5), (5, -1, 5), (math.nan, 1, 5), (5, math.inf, 5), ("5", 1, 5), (True, 1, 5),
    (5, 1, 1), (5, 1, 2.0), (5, 1, None),
])
def test_bad_sequence_inputs_raise(first, second, count):
    with pytest.raises(ValueError):
        equal_step_sizes(first, second, count)


# Sizes

def test_design_table_sequences():
    coarse = equal_step_sizes(*design.TUNER_COARSE_S, 5)
    fine = equal_step_sizes(*design.TUNER_FINE_S, 8)
    assert coarse == pytest.approx([5, 1, 1.5, 2.5, 5])
    assert fine[:3] == pytest.approx([17, 1, 9 / 8])

    # every device adds the same step of 1 / (sum of widths), eq. 3.15
    for sizes in (coarse, fine):
        totals = [sum(sizes[:index + 1]) for index in range(len(sizes))]
        steps = [1 / low - 1 / high for low, high in zip(totals, totals[1:])]
        assert steps == pytest.approx([steps[0]] * len(steps))


@pytest.mark.parametrize("width, fingers, finger", [
    (MIN_FINGER, 1, 0.3), (0.7071, 1, 0.705), (4.0, 1, 4.0), (4.005, 2, 2.0), (8.0, 2, 4.0),
    (8.25, 3, 2.75), (11.0, 3, 3.665), (40.0, 10, 4.0),
])
def test_sized_mos(width, fingers, finger):
    mos = sized_mos("nmos", width, 0.5)
    assert (mos.fingers, mos.width, mos.length) == (fingers, pytest.approx(finger), 0.5)
    assert mos.width <= tuner.MAX_FINGER


@pytest.mark.parametrize("width, length", [
    (MIN_FINGER - 0.005, 0.5), (0.0, 0.5), (-1.0, 0.5), (math.nan, 0.5), ("1.0", 0.5), (1.0, math.nan),
    (1.0, 0.125),
])
def test_bad_sizes_raise(width, length):
    with pytest.raises(ValueError):
        sized_mos("nmos", width, length)


def drawn_total(width, fingers):
    """A total width as drawn, with every finger snapped to the 5 nm grid."""
    return pytest.approx(width, abs=fingers * tech.GRID / 2 + 1e-9)


# Hand values, S_i times the unit width, with the P side wider by TUNER_P_SCALE
HAND = {
    "n": {
        "MSC": [(3.25, 1), (0.65, 1), (0.975, 1), (1.625, 1), (3.25, 1)],
        "MSF": [(11.05, 3), (0.65, 1), (0.731, 1), (0.829, 1), (0.947, 1), (1.093, 1), (1.275, 1), (1.507, 1)],
        "MPC": (design.TUNER_COARSE_P_W, 2), "MNC": (design.TUNER_COARSE_N_W, 1),
        "MPF": (design.TUNER_FINE_P_W, 2), "MNF": (design.TUNER_FINE_N_W, 1),
        "MR1P": (design.TUNER_FIRST_P_W, 2), "MR2P": (design.TUNER_OUT_P_W, 3),
    },
    "p": {
        "MSC": [(8.125, 3), (1.625, 1), (2.438, 1), (4.062, 2), (8.125, 3)],
        "MSF": [(27.625, 7), (1.625, 1), (1.828, 1), (2.072, 1), (2.368, 1), (2.732, 1), (3.187, 1), (3.767, 1)],
        "MPC": (design.TUNER_COARSE_N_W * design.TUNER_P_SCALE, 3), "MNC": (design.TUNER_P_COARSE_N_W, 1),
        "MPF": (design.TUNER_FINE_N_W * design.TUNER_P_SCALE, 3), "MNF": (design.TUNER_P_FINE_N_W, 1),
        "MR1P": (design.TUNER_FIRST_P_W, 2), "MR2P": (design.TUNER_OUT_P_W, 3),
    },
}


@pytest.mark.parametrize("kind", tuner.KINDS)
def test_sizes_follow_the_design_table(kind):
    sizes = dict(tuner_sizes(kind).devices())
    tuned = "nmos" if kind == "n" else "pmos"
    hand = dict(HAND[kind])
    for prefix, length in (("MSC", design.TUNER_COARSE_L), ("MSF", design.TUNER_FINE_L)):
        for index, (width, fingers) in enumerate(hand.pop(prefix)):
            mos = sizes[f"{prefix}{index}"]
            assert (mos.kind, mos.total_width, mos.fingers, mos.length) == (
                tuned, drawn_total(width, fingers), fingers, length), f"{prefix}{index}"
    hand |= {"MR1N": (design.TUNER_FIRST_N_W, 1), "MR2N": (design.TUNER_OUT_N_W, 2)}
    for name, (width, fingers) in hand.items():
        mos = sizes[name]
        expected_kind = "nmos" if name in ("MNC", "MNF", "MR1N", "MR2N") else "pmos"
        assert (mos.kind, mos.total_width, mos.fingers, mos.length) == (
            expected_kind, drawn_total(width, fingers), fingers, design.SLICE_L), name
    assert len(sizes) == 21


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError):
        tuner_sizes("nokit")


def test_resized_changes_one_device():
    sizes = tuner_sizes("n")
    changed = sizes.resized("MSC2", 0.9)
    different = [name for (name, mos), (_, other) in zip(sizes.devices(), changed.devices()) if mos != other]
    assert different == ["MSC2"]
    assert (changed.msc2.total_width, changed.msc2.length) == (0.9, design.TUNER_COARSE_L)
    with pytest.raises(ValueError):
        sizes.resized("MSC9", 0.9)
    with pytest.raises(ValueError):
        sizes.resized("MSC2", 0.25)


# Netlist checker

def tuner_problems(text, cell, expected):
    """Ways a netlist differs from one tuner, an empty list when it matches."""
    problems = []
    devices = subckt_devices(text, cell, PORTS, problems)
    if devices is None:
        return problems

    # Devices, by name
    seen = set()
    for name, found_nodes, found_model, parameters, line in devices:
        name = name[1:].upper()
        seen.add(name)
        if name not in expected:
            problems.append(f"{name} is no device of {cell}")
            continue
        model, nodes, width, length, fingers = expected[name]
        if found_model != model:
            problems.append(f"{name} is a {found_model}, expected {model}")
        if [node.upper() for node in found_nodes] != list(nodes):
            problems.append(f"{name}: d g s b = {' '.join(found_nodes)}, expected {' '.join(nodes)}")
        values = mos_values(name, parameters, problems)
        if values is None:
            continue
        if not math.isclose(values[0], width * 1e-6, rel_tol=1e-9):
            problems.append(f"{name}: w={parameters['w']}, expected {width:g}u")
        if not math.isclose(values[1], length * 1e-6, rel_tol=1e-9):
            problems.append(f"{name}: l={parameters['l']}, expected {length:g}u")
        if values[2] != fingers:
            problems.append(f"{name}: ng={values[2]}, expected {fingers}")
        if values[3] != 1:
            problems.append(f"{name}: m={values[3]}, expected 1")
    for name in sorted(set(expected) - seen):
        problems.append(f"missing {name}")
    return problems


def reference_netlist(kind):
    """The tuner written by hand, in the form xschem gives."""
    lines = [f".subckt duty_tuner_{kind} " + " ".join(PORTS)]
    for name, (model, nodes, width, length, fingers) in expected_devices(kind).items():
        lines.append(f"X{name} {' '.join(nodes)} {model} w={width:g}u l={length:g}u ng={fingers} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def check(text, kind):
    return tuner_problems(text, f"duty_tuner_{kind}", expected_devices(kind))


@pytest.mark.parametrize("kind", tuner.KINDS)
def test_reference_netlist_passes(kind):
    assert check(reference_netlist(kind), kind) == []


@pytest.mark.parametrize("old, new, expected", [
    ("XMSC2 SC DC1 VSS VSS sg13_lv_nmos w=0.975u", "XMSC2 SC DC1 VSS VSS sg13_lv_nmos w=0.9755u", "w=0.9755u"),
    ("XMSC2 SC DC1 VSS VSS sg13_lv_nmos w=0.975u", "XMSC2 SC DC1 VSS VSS sg13_lv_nmos w=0.9745u", "w=0.9745u"),
    ("w=11.055u l=0.45u ng=3", "w=11.055u l=0.45u ng=2", "ng=2"),
    ("w=11.055u l=0.45u ng=3", "w=11.055u l=0.45u ng=4", "ng=4"),
    ("XMNC XC IN SC VSS sg13_lv_nmos w=4u l=0.13u", "XMNC XC IN SC VSS sg13_lv_nmos w=4u l=0.14u", "l=0.14u"),
    ("XMNC XC IN SC VSS sg13_lv_nmos", "XMNC XC IN SC VSS sg13_lv_pmos", "is a sg13_lv_pmos"),
    ("XMSC1 SC DC0 VSS", "XMSC1 SC DC1 VSS", "d g s b"),
    ("XMSC0 SC VDD VSS", "XMSC0 SC VSS VSS", "d g s b"),
    ("XMNC XC IN SC VSS", "XMNC SC IN XC VSS", "d g s b"),
    ("XMR2P OUT XF VDD VDD", "XMR2P OUT XF VDD VSS", "d g s b"),
    ("w=5u l=0.13u ng=2 m=1", "w=5u l=0.13u ng=2 m=2", "m=2"),
    ("w=5u l=0.13u ng=2 m=1", "w=5u l=0.13u ng=2", "parameters"),
    ("w=5u l=0.13u ng=2 m=1", "w=5u l=0.13u ng=2 m", "unparsed parameter"),
    ("XMR2N OUT XF VSS VSS sg13_lv_nmos w=5u", "XMR2N OUT XF VSS VSS sg13_lv_nmos w=five", "not a number"),
    ("XMR2N OUT XF VSS VSS", "XMR2N OUT XF VSS", "unparsed line"),
    ("XMR2N ", "XMR1N ", "appears twice"),
    ("XMR2N ", "XMR3N ", "no device"),
    ("XMR2N ", "R2N ", "unparsed line"),
])
def test_bad_device_is_caught(old, new, expected):
    text = reference_netlist("n")
    assert old in text
    problems = check(text.replace(old, new, 1), "n")
    assert any(expected in problem for problem in problems), problems


def test_missing_device_is_caught():
    text = "\n".join(line for line in reference_netlist("p").splitlines() if not line.startswith("XMSF7 "))
    assert "missing MSF7" in check(text, "p")


@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    reference_netlist("n"),
    reference_netlist("p") + reference_netlist("p"),
    reference_netlist("p").replace(".ends", ""),
    reference_netlist("p").replace("IN DC0 DC1", "DC0 IN DC1", 1),
    reference_netlist("p").replace("VDD VSS\n", "VSS VDD\n", 1),
])
def test_missing_or_garbled_netlist_is_caught(text):
    assert check(text, "p") != []


# xschem netlists and symbols

@pytest.fixture(scope="module", params=tuner.KINDS)
def schematic(request, tmp_path_factory):
    return request.param, netlisted(tmp_path_factory, f"duty_tuner_{request.param}")


def test_schematic_matches_the_generator(schematic):
    kind, text = schematic
    assert check(text, kind) == []


def test_schematic_port_order(schematic):
    kind, text = schematic
    header = next(line for line in logical_lines(text) if line.startswith(".subckt")).split()
    assert header == [".subckt", f"duty_tuner_{kind}", *PORTS]


@pytest.mark.parametrize("kind", tuner.KINDS)
def test_symbol_pin_order(kind):
    symbol = (ROOT / "xschem" / f"duty_tuner_{kind}.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+) ", symbol, re.MULTILINE) == PORTS


# Drawn devices

def drawn_devices(layout, cell):
    """(kind, L, finger width, fingers) of every Activ that carries gates, per kind from left
    to right. Mixed gate sizes on one Activ raise."""
    poly = tech.flat_region(layout, cell, "GatPoly")
    well = tech.flat_region(layout, cell, "NWell")
    found = {"nmos": [], "pmos": []}
    for activ in tech.flat_region(layout, cell, "Activ").merged().each():
        gates = [gate.bbox() for gate in (db.Region(activ) & poly).each()]
        if not gates:
            continue
        sizes = {(gate.width(), gate.height()) for gate in gates}
        if len(sizes) != 1:
            raise ValueError(f"gates of several sizes on one Activ at {activ.bbox()}")
        length, width = sizes.pop()
        kind = "pmos" if not (db.Region(activ) & well).is_empty() else "nmos"
        found[kind].append((activ.bbox().left, (kind, length * tech.DBU, width * tech.DBU, len(gates))))
    return {kind: [device for _, device in sorted(items)] for kind, items in found.items()}


# Left to right in each row. duty_tuner_p mirrors the tuned frame without reordering it.
ORDER = {
    "n": {"nmos": ["MSC0", "MSC1", "MSC2", "MSC3", "MSC4", "MNC", "MR1N",
                   "MSF0", "MSF1", "MSF2", "MSF3", "MSF4", "MSF5", "MSF6", "MSF7", "MNF", "MR2N"],
          "pmos": ["MPC", "MR1P", "MPF", "MR2P"]},
    "p": {"nmos": ["MNC", "MR1N", "MNF", "MR2N"],
          "pmos": ["MSC0", "MSC1", "MSC2", "MSC3", "MSC4", "MPC", "MR1P",
                   "MSF0", "MSF1", "MSF2", "MSF3", "MSF4", "MSF5", "MSF6", "MSF7", "MPF", "MR2P"]},
}


def order_problems(drawn, kind, sizes):
    """Ways the drawn devices differ from the sizes, device by device."""
    devices = dict(sizes.devices())
    problems = []
    for mos_kind, names in ORDER[kind].items():
        found = drawn[mos_kind]
        if len(found) != len(names):
            problems.append(f"{len(found)} {mos_kind} drawn, expected {len(names)}")
            continue
        for name, item in zip(names, found):
            mos = devices[name]
            want = (mos.kind, mos.length, mos.width, mos.fingers)
            if item[0] != want[0] or item[3] != want[3] or not all(
                    math.isclose(a, b, abs_tol=1e-6) for a, b in zip(item[1:3], want[1:3])):
                problems.append(f"{name}: drawn {item}, expected {want}")
    return problems


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


@pytest.fixture(scope="module", params=tuner.KINDS)
def drawn(request):
    layout = new_layout()
    cell = tuner.draw_tuner(layout, f"duty_tuner_{request.param}", request.param)
    return request.param, layout, cell


def test_drawn_gates_match_the_sizes(drawn):
    kind, layout, cell = drawn
    assert order_problems(drawn_devices(layout, cell), kind, tuner_sizes(kind)) == []


def test_drawn_cell_fits_its_boundary(drawn):
    kind, layout, cell = drawn
    boundary = tech.flat_region(layout, cell, "prBoundary").bbox()
    metal = tech.flat_region(layout, cell, "Metal1") + tech.flat_region(layout, cell, "Metal2")
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.contains(metal.bbox().p1) and boundary.contains(metal.bbox().p2)


def pin_labels(layout, cell):
    found = {}
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*tech.LAYERS[metal + ".pin"])
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((metal, shape.text.x * tech.DBU,
                                                                shape.text.y * tech.DBU))
    return found


def test_pins(drawn):
    kind, layout, cell = drawn
    labels = pin_labels(layout, cell)
    assert sorted(labels) == sorted(PORTS)
    assert all(len(places) == 1 for places in labels.values())
    boundary = tech.flat_region(layout, cell, "prBoundary").bbox()
    width, height = boundary.width() * tech.DBU, boundary.height() * tech.DBU
    assert labels["IN"][0][1] < tuner.RING
    assert labels["OUT"][0][1] > width - tuner.RING
    for control in CONTROLS:
        metal, _, y = labels[control][0]
        assert metal == "Metal2"
        assert (y < tuner.RING) if kind == "n" else (y > height - tuner.RING)
    assert labels["VSS"][0][2] < tuner.RING


def test_controls_run_left_to_right(drawn):
    kind, layout, cell = drawn
    labels = pin_labels(layout, cell)
    xs = [labels[control][0][1] for control in CONTROLS]
    assert xs == sorted(xs)


def test_one_resized_device_is_drawn(drawn):
    kind, layout, cell = drawn
    sizes = tuner_sizes(kind).resized("MSF3", 0.6 if kind == "n" else 1.5)
    copy = tuner.draw_tuner(layout, f"duty_tuner_{kind}_copy", kind, sizes)
    problems = order_problems(drawn_devices(layout, copy), kind, tuner_sizes(kind))
    assert len(problems) == 1 and problems[0].startswith("MSF3:"), problems
    assert order_problems(drawn_devices(layout, copy), kind, sizes) == []


def test_order_checker_catches_a_missing_device(drawn):
    kind, layout, cell = drawn
    found = drawn_devices(layout, cell)
    tuned = "nmos" if kind == "n" else "pmos"
    shorter = dict(found, **{tuned: found[tuned][:-1]})
    assert order_problems(shorter, kind, tuner_sizes(kind)) != []
    swapped = dict(found, **{tuned: [found[tuned][1], found[tuned][0], *found[tuned][2:]]})
    assert order_problems(swapped, kind, tuner_sizes(kind)) != []


def test_mixed_gates_on_one_activ_raise():
    layout = new_layout()
    cell = layout.create_cell("mixed")
    box(cell, layout, "Activ", 0, 0, 2, 1)
    box(cell, layout, "GatPoly", 0.4, -0.2, 0.53, 1.2)
    box(cell, layout, "GatPoly", 1.0, -0.2, 1.5, 1.2)
    with pytest.raises(ValueError, match="several sizes"):
        drawn_devices(layout, cell)


@pytest.mark.parametrize("change, message", [
    (dict(mnc=Mos("pmos", 2.0)), "a pmos where"),
    (dict(msc1=Mos("nmos", 0.3, 0.13)), "starving L"),
    (dict(msc1=Mos("nmos", 0.3, 0.445)), "starving L"),
    (dict(mr1p=Mos("pmos", 2.25, 0.15, 2)), "line their gates"),
])
def test_draw_refuses_what_it_cannot_draw(change, message):
    sizes = replace(tuner_sizes("n"), **change)
    with pytest.raises(ValueError, match=message):
        tuner.draw_tuner(new_layout(), "bad", "n", sizes)


def other_sizes(kind, label):
    """The design's sizes with some devices changed, as a later design table might hold them."""
    sizes = tuner_sizes(kind)
    if label == "moderate":
        return sizes.resized("MNF" if kind == "n" else "MPF", 6.0).resized("MR1P", 7.0)
    if label == "long":
        return replace(sizes, **{name.lower(): sized_mos(mos.kind, mos.total_width, 1.0)
                                 for name, mos in sizes.devices() if name.startswith("MS")})
    widths = {"narrow": [0.3], "wide": [40.0], "mixed": [0.3, 4.05, 12.0, 1.1, 7.9]}[label]
    for index, (name, _) in enumerate(sizes.devices()):
        sizes = sizes.resized(name, widths[index % len(widths)])
    return sizes


def test_mixed_sizes_give_unequal_inverters():
    # the series device has more fingers than the pull device in one tuner and fewer in the other
    counts = [(sizes.mnc.fingers, sizes.mpc.fingers) for sizes in (other_sizes(kind, "mixed") for kind in "np")]
    assert counts == [(2, 1), (2, 1)]


@pytest.mark.parametrize("label", ["moderate", "narrow", "wide", "mixed", "long"])
@pytest.mark.parametrize("kind", tuner.KINDS)
def test_other_sizes_are_drawn(kind, label):
    sizes = other_sizes(kind, label)
    layout = new_layout()
    cell = tuner.draw_tuner(layout, f"duty_tuner_{kind}", kind, sizes)
    assert order_problems(drawn_devices(layout, cell), kind, sizes) == []
    assert sorted(pin_labels(layout, cell)) == sorted(PORTS)
    boundary = tech.flat_region(layout, cell, "prBoundary").bbox()
    assert boundary.contains(tech.flat_region(layout, cell, "Metal2").bbox().p2)


def test_draw_refuses_an_unknown_kind():
    with pytest.raises(ValueError):
        tuner.draw_tuner(new_layout(), "bad", "nokit")


def test_build_command(tmp_path):
    path = tmp_path / "duty_tuner_p.gds"
    result = subprocess.run([sys.executable, "-m", "alfscpaprims.tuner", str(path), "duty_tuner_p"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["duty_tuner_p"]
    with pytest.raises(ValueError):
        tuner.build(tmp_path / "other.gds", "duty_tuner_x")
    for arguments in ([str(path), "duty_tuner_x"], [str(path)]):
        result = subprocess.run([sys.executable, "-m", "alfscpaprims.tuner", *arguments],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert result.returncode != 0
