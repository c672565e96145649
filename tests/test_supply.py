import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from alfscpaprims import supply
from alfscpaprims import design
from alfscpaprims.scpa6 import layout
from alfscpaprims.supply import Grid, Metal, SupplyError
from alfscpaprims.switch_slice import default_geometry

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "supply.sp"
CASES = ROOT / "tests" / "cases"

# figures of one ss_hot run of the supply bench
FIGURES = {
    "vdd_v": 1.08,
    "peak_vdd_ma_a": 0.794768, "peak_vdd_ma_b": 0.961659, "peak_vdd_ma_p": 0.957813,
    "peak_vss_ma_a": 0.816387, "peak_vss_ma_b": 1.02825, "peak_vss_ma_p": 0.855889,
    "peak_vdd_ma": 123.085, "peak_vss_ma": 131.271,
    "edge_vdd_pc": 12.02, "edge_vss_pc": 12.3565,
    "decap_ff": 171.959,
}


def log_text(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def uniform(current):
    return np.full((design.COLUMNS, design.ROWS), current)


# hand calculations

def test_ladder_fed_from_one_end_reads_half_i_r():
    segments = 400
    total_ohm, total_amp = 3.0, 0.02
    resistors = [(index, index + 1, total_ohm / segments) for index in range(segments)]
    loads = {index: total_amp / segments for index in range(1, segments + 1)}
    drops = supply.solve(resistors, loads, [0])

    # discrete sum: segment j carries the loads of nodes j..N
    exact = total_amp * total_ohm * (segments + 1) / (2 * segments)
    assert drops[segments] == pytest.approx(exact, rel=1e-9)
    assert drops[segments] == pytest.approx(total_amp * total_ohm / 2, rel=0.01)


def test_kit_resistances_at_ss_hot():
    # RSMET1 Max 135 mOhm/sq, TC1RSMET1 3400 ppm/K from 27 to 125 C, DWMET1 Min -64 nm
    rail = supply.METALS["Metal1"].resistance(7.6, 0.6, 125.0)
    assert rail == pytest.approx(0.135 * (1 + 3400e-6 * 98) * 7.6 / 0.536, rel=1e-9)
    strap = supply.METALS["Metal2"].resistance(8.6, 1.4, 125.0)
    assert strap == pytest.approx(0.103 * (1 + 3500e-6 * 98) * 8.6 / 1.344, rel=1e-9)
    assert supply.METALS["Metal2"].resistance(8.6, 1.4, 27.0) < strap


def test_magic_typical_resistances_on_a_strap():
    # 88 mOhm/sq on the drawn 1.4 um over one row pitch, as Magic extracted a VDD strap segment
    strap = supply.TYPICAL_METALS["Metal2"].resistance(8.6, 1.4, 27.0)
    assert strap == pytest.approx(0.540571, rel=1e-5)
    assert supply.TYPICAL_VIA_OHM["Via2"] / supply.cuts("Via2", 1.4, 3.0) == pytest.approx(0.4286, rel=1e-3)


def test_via_cuts_by_hand():
    # 0.19 um cuts at 0.22 um with 0.05 um enclosure: 3 across a 1.4 um strap, 1 in a 0.6 um
    # rail and 7 in a 3 um collector
    assert supply.cuts("Via1", 1.4, 0.6) == 3
    assert supply.cuts("Via2", 1.4, 3.0) == 21
    with pytest.raises(SupplyError):
        supply.cuts("Via1", 1.4, 0.2)


def test_grid_straps_by_hand(monkeypatch):
    """With rails, vias and collector all but free, the nine VDD straps act as one ladder from
    the bottom collector up through the eight rows."""
    small = Metal(1e-9, 0.0, 0.0)
    monkeypatch.setitem(supply.METALS, "Metal1", small)
    monkeypatch.setitem(supply.METALS, "Metal3", small)
    monkeypatch.setitem(supply.VIA_OHM, "Via1", 1e-9)
    monkeypatch.setitem(supply.VIA_OHM, "Via2", 1e-9)
    grid = Grid()
    current = 1e-3
    drop = supply.ir_drop(grid, "VDD", uniform(current), "bottom")

    metal2 = Metal(0.103, -0.056, 3500e-6)
    straps = len(range(0, design.COLUMNS + 1, 2))
    first = (design.SLICE_Y + default_geometry().vdd_rail) - (-design.PITCH_Y + 4.85)
    lengths = [first] + [design.PITCH_Y] * (design.ROWS - 1)
    expected = 0.0
    for row, length in enumerate(lengths):
        above = (design.ROWS - row) * design.COLUMNS * current
        expected += metal2.resistance(length, design.STRAP_W, 125.0) / straps * above
    assert drop.at(3, design.ROWS - 1) == pytest.approx(expected, rel=1e-3)
    assert drop.worst()[0] == pytest.approx(expected, rel=1e-3)


def test_droop_by_hand():
    assert supply.droop(12e-12, 250e-15, 36) == pytest.approx(12 / 9)


def test_drop_scales_with_current():
    grid = Grid()
    one = supply.ir_drop(grid, "VSS", uniform(1e-3)).worst()[0]
    two = supply.ir_drop(grid, "VSS", uniform(2e-3)).worst()[0]
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_feeding_the_top_collectors_too_lowers_the_drop():
    grid = Grid()
    bottom = supply.ir_drop(grid, "VDD", uniform(1e-3), "bottom").worst()[0]
    both = supply.ir_drop(grid, "VDD", uniform(1e-3), "both").worst()[0]
    end = supply.ir_drop(grid, "VDD", uniform(1e-3), grid.collector_span[0]).worst()[0]
    assert both < bottom < end


# worst picks

@pytest.mark.parametrize("heavy, light", [((2, 6), (13, 6)), ((13, 6), (2, 6))])
def test_worst_slice_follows_the_heavier_load(heavy, light):
    currents = uniform(0.1e-3)
    currents[heavy] = 3e-3
    currents[light] = 1e-3
    for net in supply.NETS:
        value, where = supply.ir_drop(Grid(), net, currents).worst()
        assert where == heavy
        assert value > supply.ir_drop(Grid(), net, currents).at(*light)


@pytest.mark.parametrize("a, b", [(0.8, 1.0), (1.0, 0.8)])
def test_coded_slices_take_the_worse_half(a, b):
    figures = dict(FIGURES, peak_vdd_ma_a=a, peak_vdd_ma_b=b, peak_vss_ma_a=b, peak_vss_ma_b=a)
    loads = supply.loads_from(figures)
    probes = supply.probe_sites().values()
    for net in supply.NETS:
        coded = [loads[net][column, row] for column in range(design.COLUMNS) for row in range(design.ROWS)
                 if (column, row) not in probes]
        assert coded == pytest.approx([1.0e-3] * len(coded))


def test_probes_carry_their_own_current():
    loads = supply.loads_from(FIGURES)
    assert supply.probe_sites() == {"PROBE_A": (0, 0), "PROBE_B": (15, 7)}
    assert loads["VDD"][15, 7] == pytest.approx(0.957813e-3)
    assert loads["VDD"].sum() == pytest.approx(FIGURES["peak_vdd_ma"] * 1e-3, rel=1e-4)
    assert loads["VSS"].sum() == pytest.approx(FIGURES["peak_vss_ma"] * 1e-3, rel=1e-4)


# inputs that must fail

def test_report_from_a_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 125\n" + log_text(FIGURES))
    assert supply.main([str(log), "--feed-x", "60.2"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^VDD\s+bottom\s+\d+\.\d", out, re.MULTILINE)
    assert re.search(r"^VSS\s+x = 60.2 um\s+\d+\.\d", out, re.MULTILINE)
    assert f"{design.DECAP_COUNT} x 172.0 fF" in out


@pytest.mark.parametrize("change", [
    lambda text: text.replace("peak_vss_ma_b = 1.02825\n", ""),
    lambda text: text.replace("decap_ff = 171.959", "decap_ff = nan"),
    lambda text: text.replace("peak_vdd_ma_a = 0.794768", "peak_vdd_ma_a = 0.79x"),
    lambda text: text.replace("edge_vdd_pc = 12.02", "edge_vdd_pc = -12.02"),
    lambda text: text.replace("edge_vdd_pc = 12.02", "edge_vdd_pc = "),
    lambda text: text + "peak_vdd_ma = 123.085\n",
])
def test_garbled_log_fails(tmp_path, capsys, change):
    log = tmp_path / "run.log"
    log.write_text(change(log_text(FIGURES)))
    with pytest.raises(SupplyError):
        supply.read_figures(log)
    assert supply.main([str(log)]) == 1
    assert "supply:" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    with pytest.raises(SupplyError, match="missing"):
        supply.read_figures(tmp_path / "run.log")


@pytest.mark.parametrize("currents, net, feed", [
    (np.ones((design.COLUMNS, design.ROWS - 1)) * 1e-3, "VDD", "bottom"),
    (-uniform(1e-3), "VDD", "bottom"),
    (uniform(float("nan")), "VSS", "bottom"),
    (uniform(1e-3), "VCC", "bottom"),
    (uniform(1e-3), "VDD", "left"),
    (uniform(1e-3), "VDD", Grid().collector_span[1] + 0.1),
    (uniform(1e-3), "VDD", True),
])
def test_bad_grid_input_fails(currents, net, feed):
    with pytest.raises(SupplyError):
        supply.ir_drop(Grid(), net, currents, feed)


def test_stranded_node_fails():
    with pytest.raises(SupplyError, match="no path"):
        supply.solve([(0, 1, 1.0), (2, 3, 1.0)], {3: 1e-3}, [0])
    with pytest.raises(SupplyError, match="no resistor"):
        supply.solve([(0, 1, 1.0)], {5: 1e-3}, [0])
    with pytest.raises(SupplyError):
        supply.solve([(0, 1, 0.0)], {1: 1e-3}, [0])
    with pytest.raises(SupplyError):
        supply.solve([(0, 1, 1.0)], {1: 1e-3}, [])


@pytest.mark.parametrize("arguments", [(0, 250e-15, 36), (1e-12, -250e-15, 36), (1e-12, 250e-15, 0)])
def test_bad_droop_input_fails(arguments):
    with pytest.raises(SupplyError):
        supply.droop(*arguments)


def test_unknown_sheet_fails():
    with pytest.raises(SupplyError, match="sheet"):
        supply.ir_drop(replace(Grid(), sheet="nominal"), "VDD", uniform(1e-3))


def test_temperature_out_of_a_grid_copy():
    cold = supply.ir_drop(replace(Grid(), temperature=27.0), "VDD", uniform(1e-3)).worst()[0]
    hot = supply.ir_drop(Grid(), "VDD", uniform(1e-3)).worst()[0]
    assert cold < hot


# the bench against the design table

def test_bench_holds_the_design_numbers():
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", DECK.read_text(), re.MULTILINE))
    assert params["decap_w"] == f"{design.DECAP_W:g}u"
    assert params["decap_l"] == f"{design.DECAP_L:g}u"
    assert int(params["decap_ng"]) == design.DECAP_FINGERS
    assert int(params["coded"]) == design.CODED_UNITS
    assert params["unit_w"] == f"{design.UNIT_W:g}u"
    assert params["unit_l"] == f"{design.UNIT_L:g}u"


# extracted networks

def test_res_ext_units_and_nets():
    extracted = supply.read_res_ext(CASES / "supply_ladder.res.ext")

    # lscale 0.5 centimicrons a unit, rscale 1000 milliohms a unit
    assert extracted.nodes["VDD.n1"] == pytest.approx((2.0, 0.0))
    assert extracted.nodes["VSS.n0"] == pytest.approx((0.0, -3.0))
    assert ("VDD", "VDD.n0", 1.5) in extracted.resistors
    assert extracted.net("VDD") == {"VDD", "VDD.n0", "VDD.n1", "VDD.n2"}
    assert extracted.devices[0].terminals == ("VSS.n0", "VDD.n1")
    with pytest.raises(SupplyError, match="no rnode"):
        extracted.net("VD")


def test_series_and_parallel_pairs_by_hand():
    extracted = supply.read_res_ext(CASES / "supply_ladder.res.ext")
    resistors = extracted.resistors_of(extracted.net("VDD"))
    loads = {"VDD.n1": 1e-3, "VDD.n2": 2e-3}
    figures = supply.point_figures(resistors, loads, ["VDD"], ["VDD.n0", "VDD.n1", "VDD.n2"])

    # 1.5 and 2.5 Ohm in series to n1, 3 and 6 Ohm in parallel to n2
    assert figures["VDD.n0"] == pytest.approx((1.5, 1.5e-3))
    assert figures["VDD.n1"] == pytest.approx((4.0, 4e-3))
    assert figures["VDD.n2"] == pytest.approx((2.0, 4e-3))


def test_scale_line_sets_the_units(tmp_path):
    path = tmp_path / "flat.res.ext"
    path.write_text((CASES / "supply_ladder.res.ext").read_text().replace("scale 1000 1 0.5", "scale 1 1 100"))
    extracted = supply.read_res_ext(path)
    assert extracted.nodes["VDD.n1"] == pytest.approx((400.0, 0.0))
    figures = supply.point_figures(extracted.resistors_of(extracted.net("VDD")), {}, ["VDD"], ["VDD.n1"])
    assert figures["VDD.n1"][0] == pytest.approx(4e-3)


@pytest.mark.parametrize("x, expected", [(1.4, "VDD.n0"), (1.6, "VDD.n1")])
def test_nearest_rnode(x, expected):
    extracted = supply.read_res_ext(CASES / "supply_ladder.res.ext")
    assert supply.nearest(extracted, {"VDD.n0", "VDD.n1"}, x, 0.1) == expected
    with pytest.raises(SupplyError, match="equally near"):
        supply.nearest(extracted, {"VDD.n0", "VDD.n1"}, 1.5, 0.1)


def collector_case(tmp_path, bar_left):
    """The collector case with the decap bar starting at bar_left, in 5 nm units."""
    path = tmp_path / "collector.res.ext"
    text = (CASES / "supply_collector.res.ext").read_text()
    path.write_text(text.replace('"VSS.b0" 0 10 400 40', f'"VSS.b0" 0 10 {bar_left} 40'))
    return supply.read_res_ext(path)


@pytest.mark.parametrize("bar_left, held, ohm", [
    (400, {"VSS.c0", "VSS.c1", "VSS.c2"}, 2.5),
    (-3000, {"VSS.b0", "VSS.b1"}, 5.0),
])
def test_collector_is_the_longest_chain_along_x(tmp_path, bar_left, held, ohm):
    """The strap's node where its Via2 lands lies on the collector too, and must not be held."""
    extracted = collector_case(tmp_path, bar_left)
    members = extracted.net("VSS")
    nodes = supply.collector_nodes(extracted, members, (-20.0, 0.0, 25.0, 3.0))
    assert nodes == held
    figures = supply.point_figures(extracted.resistors_of(members), {}, nodes, ["VSS.s1"])
    assert figures["VSS.s1"][0] == pytest.approx(ohm)


def test_collector_chains_of_one_span_fail(tmp_path):
    extracted = collector_case(tmp_path, -2800)
    with pytest.raises(SupplyError, match="two chains"):
        supply.collector_nodes(extracted, extracted.net("VSS"), (-20.0, 0.0, 25.0, 3.0))
    with pytest.raises(SupplyError, match="no chain"):
        supply.collector_nodes(extracted, extracted.net("VSS"), (9.0, 0.0, 11.0, 3.0))


def test_inverter_sources_of_one_slice():
    """The NAND's and the first inverter's sources and the wells are on the same nets, and only the
    output inverter's count."""
    extracted = supply.read_res_ext(CASES / "supply_slice.res.ext")
    grid = Grid(columns=1, rows=1)
    sources = supply.source_nodes(extracted, extracted.net("VDD"), "VDD", grid)
    assert sources == {(0, 0): [f"VDD.t{index}" for index in range(5)]}
    sources = supply.source_nodes(extracted, extracted.net("VSS"), "VSS", grid)
    assert sources == {(0, 0): [f"VSS.t{index}" for index in range(5)]}


def test_slice_short_of_a_source_fails(tmp_path):
    path = tmp_path / "slice.res.ext"
    lines = (CASES / "supply_slice.res.ext").read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("device msubckt sg13_lv_pmos 1864")))
    with pytest.raises(SupplyError, match="4 inverter sources"):
        supply.source_nodes(supply.read_res_ext(path), {f"VDD.t{index}" for index in range(5)}, "VDD",
                            Grid(columns=1, rows=1))


def model_as_res_ext(grid, loads):
    """The model's own network of both nets, written as extresist would with lengths in um, and
    each inverter source as a terminal 1 mOhm off its rail."""
    geometry = default_geometry()
    lines = ["scale 1000 1 100"]
    for net in supply.NETS:
        resistors, _, _ = supply.network(grid, net, loads[net], "both")
        names = {}
        for a, b, ohm in resistors:
            for node in (a, b):
                if node not in names:
                    names[node] = f"{net}.n{len(names)}"
                    kind, key, along = node
                    if kind == "rail":
                        x, y = along, grid.rail_y(net, key)
                    elif kind == "strap":
                        x, y = round(grid.strap_x(key), 6), along
                    else:
                        x, y = along, grid.collector_y(net, key)
                    lines.append(f'rnode "{names[node]}" 0 0 {x!r} {y!r} 0')
            lines.append(f'resist "{names[a]}" "{names[b]}" {ohm!r}')

        model, bottom = ("sg13_lv_pmos", geometry.p_bottom) if net == "VDD" else ("sg13_lv_nmos", geometry.n_bottom)
        for column in range(grid.columns):
            for row in range(grid.rows):
                for index, offset in enumerate(grid.sources(net)):
                    x = round(column * grid.pitch_x + grid.slice_x + offset, 6)
                    terminal = f"{net}.t{column}_{row}_{index}"
                    lines.append(f'rnode "{terminal}" 0 0 {x!r} {grid.rail_y(net, row) - 0.3!r} 0')
                    lines.append(f'resist "{terminal}" "{names[("rail", row, x)]}" 0.001')
                    gate_x, gate_y = x + 0.1, row * grid.pitch_y + grid.slice_y + bottom + 0.1
                    lines.append(f'device msubckt {model} {gate_x!r} {gate_y!r} {gate_x + 0.01!r} {gate_y + 0.01!r} '
                                 f'"{net}.well" "drive" 52 0 "{terminal}" 600 0 "OUT" 600 0')
    return "\n".join(lines) + "\n"


def test_model_written_as_res_ext_reads_back_the_model(tmp_path, capsys):
    grid = replace(Grid(), temperature=27.0, sheet="typical")
    path = tmp_path / "model.res.ext"
    path.write_text(model_as_res_ext(grid, supply.loads_from(FIGURES)))
    points = supply.compare(supply.read_res_ext(path), {"VDD": "VDD", "VSS": "VSS"}, FIGURES, layout.collectors())

    probe = {net: FIGURES[f"peak_{net.lower()}_ma_p"] / len(grid.sources(net)) for net in supply.NETS}
    for net in supply.NETS:
        found = {point.label: point for point in points if point.net == net}
        model = found["model 27 C typical"]
        assert (found["extracted, rail"].x, found["extracted, rail"].y) == pytest.approx((model.x, model.y))
        assert found["extracted, rail"].ohm == pytest.approx(model.ohm, rel=1e-6)
        assert found["extracted, rail"].drop == pytest.approx(model.drop, rel=1e-6)
        assert found["extracted, source"].ohm == pytest.approx(model.ohm + 1e-3, rel=1e-6)
        assert found["extracted, source"].drop == pytest.approx(model.drop + 1e-3 * probe[net] * 1e-3, rel=1e-6)
        assert found["model 125 C max"].drop > 1.5 * model.drop

    log = tmp_path / "run.log"
    log.write_text(log_text(FIGURES))
    assert supply.main([str(log), "--res-ext", str(path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^VDD extracted/model at the rail: R 1\.000, drop 1\.000", out, re.MULTILINE)
    assert re.search(r"^VSS\s+extracted, source\s+VSS\.t15_7_1\s", out, re.MULTILINE)


LADDER = (CASES / "supply_ladder.res.ext").read_text()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("scale 1000 1 0.5\n", ""),
    lambda text: text.replace("scale 1000 1 0.5", "scale 1000 1"),
    lambda text: text.replace("scale 1000 1 0.5", "scale 1000 1 0"),
    lambda text: text + "scale 1000 1 0.5\n",
    lambda text: text.replace('"VDD.n0" 1.5', '"VDD.n0" 1.5x'),
    lambda text: text.replace('"VDD.n0" 1.5', '"VDD.n0" -1.5'),
    lambda text: text.replace('"VDD.n0" 1.5', '"VDD.n0" nan'),
    lambda text: text.replace('"VDD.n0" 1.5', '"VDD.n9" 1.5'),
    lambda text: text.replace('rnode "VDD.n1" 0 8.1 400 0 0', 'rnode "VDD.n1" 0 8.1 400 0'),
    lambda text: text.replace('rnode "VDD.n1" 0 8.1 400 0 0', 'rnode "VDD.n0" 0 8.1 400 0 0'),
    lambda text: text.replace('rnode "VDD.n2"', 'rnode "VDD.n2'),
    lambda text: text.replace('killnode "VSS#"', 'fet "VSS#"'),
    lambda text: text.replace('"VDD.n1" 500 0\n', '"VDD.n1" 500\n'),
    lambda text: text[:text.index("rnode")],
    lambda text: "",
])
def test_garbled_res_ext_fails(tmp_path, capsys, change):
    path = tmp_path / "flat.res.ext"
    path.write_text(change(LADDER))
    with pytest.raises(SupplyError):
        supply.read_res_ext(path)
    log = tmp_path / "run.log"
    log.write_text(log_text(FIGURES))
    assert supply.main([str(log), "--res-ext", str(path)]) == 1
    assert "supply:" in capsys.readouterr().err


def test_missing_res_ext_fails(tmp_path):
    with pytest.raises(SupplyError, match="missing"):
        supply.read_res_ext(tmp_path / "flat.res.ext")


@pytest.mark.parametrize("pair", ["VDD", "VCC=label35x", "VDD=", "VDD=label99x"])
def test_bad_net_name_fails(tmp_path, capsys, pair):
    log = tmp_path / "run.log"
    log.write_text(log_text(FIGURES))
    assert supply.main([str(log), "--res-ext", str(CASES / "supply_ladder.res.ext"), "--net", pair]) == 1
    assert "supply:" in capsys.readouterr().err
