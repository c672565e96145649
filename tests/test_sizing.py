import math
from dataclasses import fields, replace
from pathlib import Path

import pytest

from alfscpaprims import sizing
from alfscpaprims.measure import ideal
from alfscpaprims import design

CASES = Path(__file__).resolve().parent / "cases"

N = 63
F0 = 2.4e9
VDD = 1.2

# The bench is built from ideal elements and lands within 0.1% of the module. 2% is far
# inside a factor of 2 and still catches the idle units' pull-down in R_sw, which moves
# R_sw by 4.4% at code 16.
TOLERANCE = 0.02


def hand_point(**changes):
    """The starting point of "SCPA6 and its layout primitives" (Sizing): R_L = 10 Ohm, Q_L = 3, inductor Q 10."""
    return replace(sizing.DesignPoint(), load_ohm=10.0, loaded_q=3.0, inductor_q=10.0, **changes)


# hand checks at R_L = 10 Ohm

def test_resonator_by_hand():
    point = hand_point()
    assert point.c_array == pytest.approx(2.21e-12, abs=0.005e-12)
    assert point.inductance == pytest.approx(1.99e-9, abs=0.005e-9)
    assert point.r_ind == pytest.approx(3.0)


def test_ideal_output_power_by_hand():
    assert sizing.dbm(sizing.ideal_output_power(63, 10.0, VDD)) == pytest.approx(13.4, abs=0.05)


@pytest.mark.parametrize("code, pae", [(63, 0.851), (32, 0.661)])
def test_ideal_pae_by_hand(code, pae):
    assert sizing.ideal_pae(code, 10.0, hand_point().c_array, F0) == pytest.approx(pae, abs=0.0005)


def test_series_loss_by_hand():
    assert sizing.dbm(sizing.output_power(63, 10.0, 3.0, 2.0, VDD)) == pytest.approx(9.9, abs=0.05)


# thesis equations

@pytest.mark.parametrize("code", [1, 16, 31, 32, 62, 63])
@pytest.mark.parametrize("load_ohm", [4.0, 10.0])
def test_eq_2_25_is_pout_over_pout_plus_cin_loss(code, load_ohm):
    c_array = sizing.array_capacitance(load_ohm, 3.0, F0)
    pout = sizing.ideal_output_power(code, load_ohm, VDD)
    cin_loss = sizing.input_capacitance(code, c_array) * VDD ** 2 * F0
    assert sizing.ideal_pae(code, load_ohm, c_array, F0) == pytest.approx(pout / (pout + cin_loss), rel=1e-12)


@pytest.mark.parametrize("code", [0, 1, 16, 32, 63])
def test_cin_is_the_charge_of_the_four_edges(code):
    """Eq. 2.14, 2.19, 2.21 and 2.22 over one cycle, in units of C_array VDD."""
    edges = [(N - code / 2) * code / (2 * N ** 2), (N - code) * code / (2 * N ** 2), code / 2 * code / (2 * N ** 2), 0]
    assert sizing.input_capacitance(code, 1.0) == pytest.approx(sum(edges), abs=1e-15)


@pytest.mark.parametrize("code, v_a, v_b, top", [
    (63, VDD, VDD, VDD / 1),
    (63, VDD, 0.0, VDD / 2),
    (32, VDD, VDD, VDD * 32 / 63),
    (32, 0.0, VDD, VDD * 16 / 63),
    (0, VDD, VDD, 0.0),
])
def test_top_voltage(code, v_a, v_b, top):
    assert sizing.top_voltage(code, v_a, v_b) == pytest.approx(top)


@pytest.mark.parametrize("load_ohm, loaded_q", [(4.0, 3.0), (10.0, 2.0)])
def test_resonance_and_loaded_q(load_ohm, loaded_q):
    omega = 2 * math.pi * F0
    c_array = sizing.array_capacitance(load_ohm, loaded_q, F0)
    inductance = sizing.inductance(c_array, F0)
    assert 1 / math.sqrt(inductance * c_array) == pytest.approx(omega)
    assert omega * inductance / load_ohm == pytest.approx(loaded_q)


def test_code_zero_delivers_nothing():
    figures = sizing.evaluate(sizing.DesignPoint(), 0)
    assert figures.pout == 0 and figures.c_in == 0 and figures.ideal_pae == 0
    assert figures.efficiency == 0 and figures.array_efficiency == 0
    assert figures.gate_power > 0


# loss model

def test_switch_resistance_at_full_code():
    assert sizing.switch_resistance(63, 150.0, 170.0) == pytest.approx(160.0 / 126)


def test_idle_units_sit_on_their_pull_down():
    assert sizing.switch_resistance(0, 150.0, 170.0) == pytest.approx(150.0 / 126)
    assert sizing.switch_resistance(16, 150.0, 170.0) == pytest.approx((32 * 160.0 + 94 * 150.0) / 126 ** 2)
    assert sizing.switch_resistance(16, 150.0, 150.0) == pytest.approx(sizing.switch_resistance(63, 150.0, 150.0))


@pytest.mark.parametrize("r_n, r_p", [(150.0, 170.0), (170.0, 150.0)])
def test_switch_resistance_moves_toward_the_pull_down(r_n, r_p):
    full, back_off = sizing.switch_resistance(63, r_n, r_p), sizing.switch_resistance(16, r_n, r_p)
    assert (back_off < full) == (r_n < r_p)


@pytest.mark.parametrize("code", [16, 32, 63])
def test_lossless_series_path_is_the_ideal_array(code):
    pout = sizing.output_power(code, 4.0, 0.0, 0.0, VDD)
    assert pout == pytest.approx(sizing.ideal_output_power(code, 4.0, VDD))
    assert sizing.series_power(code, 4.0, 0.0, 0.0, VDD) == pytest.approx(pout)


def test_series_power_splits_by_resistance():
    pout = sizing.output_power(40, 4.0, 1.5, 0.5, VDD)
    assert pout / sizing.series_power(40, 4.0, 1.5, 0.5, VDD) == pytest.approx(4.0 / 6.0)


def test_switched_width_by_hand():
    # 126 coded and 2 probe slices x (5 + 12 + 2.5 + 3), and 128 x 5.5 for the trees
    assert sizing.switched_width(63, 5.0, 12.0, 2.5, 3.0) == pytest.approx(3584.0)
    # 126 idle slices, the 2 probes and the trees
    assert sizing.switched_width(0, 5.0, 12.0, 2.5, 3.0) == pytest.approx(126 * 5.5 + 2 * 22.5 + 704.0)
    assert sizing.switched_width(63, 5.0, 12.0, 2.5, 3.0, tree_factor=0) == pytest.approx(2880.0)
    # a taper of 10 um ahead of each of the 128 active inverters, none on the idle ones
    assert sizing.switched_width(63, 5.0, 12.0, 2.5, 3.0, taper_w=10.0) == pytest.approx(3584.0 + 1280.0)
    assert sizing.switched_width(0, 5.0, 12.0, 2.5, 3.0, taper_w=10.0) == pytest.approx(
        126 * 5.5 + 2 * 32.5 + 704.0)


def test_efficiency_counts_every_input():
    point = sizing.DesignPoint()
    figures = sizing.evaluate(point, 63)
    width = sizing.switched_width(63, point.inv_n_w, point.inv_p_w, point.nand_n_w, point.nand_p_w,
                                  taper_w=point.taper_w)
    gates = point.q_switch * width * point.vdd ** 2 * point.frequency
    assert figures.gate_power == pytest.approx(gates)
    assert figures.cin_power == pytest.approx(figures.c_in * point.vdd ** 2 * point.frequency)
    probes = 2 * point.c_array / 126 * point.vdd ** 2 * point.frequency
    assert figures.probe_power == pytest.approx(probes)
    assert figures.efficiency == pytest.approx(
        figures.pout / (figures.series_power + figures.cin_power + gates + probes))
    assert figures.array_efficiency == pytest.approx(figures.pout / (figures.series_power + figures.cin_power))


def test_defaults_follow_the_design_table():
    point = sizing.DesignPoint()
    assert (point.frequency, point.vdd, point.load_ohm, point.loaded_q, point.inductor_q) == (
        design.F0_HZ, design.VDD, design.LOAD_OHM, design.LOADED_Q, design.INDUCTOR_Q)
    assert (point.inv_n_w, point.inv_p_w, point.nand_n_w, point.nand_p_w) == (
        design.INV_N_W, design.INV_P_W, design.NAND_N_W, design.NAND_P_W)
    assert point.taper_w == design.FIRST_N_W + design.FIRST_P_W + design.SECOND_N_W + design.SECOND_P_W
    assert sizing.UNITS == 2 ** design.BITS - 1 == N
    assert (point.ron_n, point.ron_p, point.q_switch) == (733.0, 1980.0, 2.56e-15)


# garbled inputs

BAD_NUMBERS = [0, -1.0, math.nan, math.inf, None, "4", True]


@pytest.mark.parametrize("field", [item.name for item in fields(sizing.DesignPoint)
                                   if item.name not in ("tree_factor", "taper_w")])
@pytest.mark.parametrize("value", BAD_NUMBERS)
def test_design_point_refuses_bad_numbers(field, value):
    with pytest.raises(sizing.SizingError):
        replace(sizing.DesignPoint(), **{field: value})


@pytest.mark.parametrize("value", [-0.5, math.nan, math.inf, None])
def test_tree_factor_refuses_bad_numbers(value):
    with pytest.raises(sizing.SizingError):
        sizing.DesignPoint(tree_factor=value)


@pytest.mark.parametrize("value", [-0.5, math.nan, math.inf, None])
def test_taper_width_refuses_bad_numbers(value):
    with pytest.raises(sizing.SizingError):
        sizing.DesignPoint(taper_w=value)
    with pytest.raises(sizing.SizingError):
        sizing.switched_width(63, 5.0, 12.0, 2.5, 3.0, taper_w=value)


@pytest.mark.parametrize("code", [-1, 64, 31.5, 32.0, True, None, "32"])
def test_code_outside_range_raises(code):
    with pytest.raises(sizing.SizingError):
        sizing.evaluate(sizing.DesignPoint(), code)
    with pytest.raises(sizing.SizingError):
        sizing.input_capacitance(code, 1e-12)


@pytest.mark.parametrize("call", [
    lambda bad: sizing.array_capacitance(bad, 3.0, F0),
    lambda bad: sizing.array_capacitance(4.0, bad, F0),
    lambda bad: sizing.array_capacitance(4.0, 3.0, bad),
    lambda bad: sizing.inductance(bad, F0),
    lambda bad: sizing.inductor_resistance(1e-9, bad, F0),
    lambda bad: sizing.ideal_output_power(63, bad, VDD),
    lambda bad: sizing.ideal_pae(63, 4.0, 5e-12, bad),
    lambda bad: sizing.switch_resistance(63, bad, 165.0),
    lambda bad: sizing.output_power(63, bad, 1.2, 1.2, VDD),
    lambda bad: sizing.switched_width(63, bad, 12.0, 2.5, 3.0),
    lambda bad: sizing.gate_power(3550.0, bad, VDD, F0),
])
@pytest.mark.parametrize("bad", [0.0, -2.0, math.nan])
def test_functions_refuse_bad_numbers(call, bad):
    with pytest.raises(sizing.SizingError):
        call(bad)


@pytest.mark.parametrize("bad", [-0.1, math.nan])
def test_negative_series_resistance_raises(bad):
    with pytest.raises(sizing.SizingError):
        sizing.output_power(63, 4.0, bad, 1.0, VDD)
    with pytest.raises(sizing.SizingError):
        sizing.series_power(63, 4.0, 1.0, bad, VDD)


def test_top_voltage_refuses_nan():
    with pytest.raises(sizing.SizingError):
        sizing.top_voltage(32, math.nan, VDD)


# search

# the search cases were worked out for this NAND and gate charge and no taper, not for the design table
BASE = sizing.DesignPoint(nand_n_w=2.5, nand_p_w=3.0, taper_w=0.0, q_switch=2.0e-15)


def full_code(load_ohm, inv_n_w, ratio=2.4):
    point = replace(BASE, load_ohm=load_ohm, inv_n_w=inv_n_w, inv_p_w=ratio * inv_n_w)
    return sizing.evaluate(point, 63)


@pytest.mark.parametrize("widths", [[5.0, 8.0], [8.0, 5.0]])
def test_search_prefers_efficiency_over_power_once_the_target_is_met(widths):
    # both reach 13 dBm, and the narrower switch wastes less in its gates
    assert full_code(4.0, 8.0).pout > full_code(4.0, 5.0).pout
    assert full_code(4.0, 8.0).efficiency < full_code(4.0, 5.0).efficiency
    choice = sizing.search([4.0], widths, [2.4], target_dbm=13.0, base=BASE)
    assert choice.reached
    assert choice.point.inv_n_w == 5.0
    assert choice.full.pout_dbm >= 13.0


@pytest.mark.parametrize("loads", [[4.0, 5.0], [5.0, 4.0]])
def test_search_leaves_out_points_below_the_target(loads):
    # R_L = 5 Ohm is the more efficient but falls short of 12 dBm
    assert full_code(5.0, 3.0).efficiency > full_code(4.0, 3.0).efficiency
    assert full_code(5.0, 3.0).pout_dbm < 12.0 <= full_code(4.0, 3.0).pout_dbm
    choice = sizing.search(loads, [3.0], [2.4], target_dbm=12.0, base=BASE)
    assert choice.reached
    assert choice.point.load_ohm == 4.0


@pytest.mark.parametrize("loads, widths", [([4.0, 5.0], [5.0, 8.0]), ([5.0, 4.0], [8.0, 5.0])])
def test_search_falls_back_to_the_highest_power(loads, widths):
    choice = sizing.search(loads, widths, [2.4], target_dbm=14.0, base=BASE)
    assert not choice.reached
    assert "no point" in choice.summary()
    assert (choice.point.load_ohm, choice.point.inv_n_w) == (4.0, 8.0)
    assert choice.full.pout == pytest.approx(full_code(4.0, 8.0).pout)


@pytest.mark.parametrize("ratios", [[2.0, 2.7], [2.7, 2.0]])
def test_search_picks_the_ratio_in_either_order(ratios):
    efficiencies = {ratio: full_code(4.0, 6.0, ratio).efficiency for ratio in ratios}
    assert efficiencies[2.0] != efficiencies[2.7]
    choice = sizing.search([4.0], [6.0], ratios, target_dbm=0.0, base=BASE)
    assert choice.point.inv_p_w / choice.point.inv_n_w == pytest.approx(max(efficiencies, key=efficiencies.get))


@pytest.mark.parametrize("step, reached", [(-1e-6, True), (0.0, True), (1e-6, False)])
def test_search_target_bound(step, reached):
    pout_dbm = full_code(4.0, 5.0).pout_dbm
    choice = sizing.search([4.0], [5.0], [2.4], target_dbm=pout_dbm + step, base=BASE)
    assert choice.reached == reached


@pytest.mark.parametrize("widths", [[3.0, 6.0], [6.0, 3.0]])
def test_search_scales_the_nand_with_the_inverter(widths):
    for width in widths:
        choice = sizing.search([4.0], [width], [2.4], target_dbm=0.0, base=BASE)
        scale = width * 3.4 / (BASE.inv_n_w + BASE.inv_p_w)
        assert choice.point.nand_n_w == pytest.approx(scale * BASE.nand_n_w)
        assert choice.point.nand_p_w == pytest.approx(scale * BASE.nand_p_w)


def test_search_reports_code_32_of_its_choice():
    choice = sizing.search([4.0], [5.0], [2.4], base=BASE)
    assert choice.back_off == sizing.evaluate(choice.point, 32)
    assert choice.full == sizing.evaluate(choice.point, 63)
    assert choice.points == 1


@pytest.mark.parametrize("loads, widths, ratios", [
    ([], [5.0], [2.4]),
    ([4.0, math.nan], [5.0], [2.4]),
    ([4.0], [0.0], [2.4]),
    ([4.0], [5.0], [-2.4]),
    ("4", [5.0], [2.4]),
    (None, [5.0], [2.4]),
])
def test_search_refuses_garbled_lists(loads, widths, ratios):
    with pytest.raises(sizing.SizingError):
        sizing.search(loads, widths, ratios, base=BASE)


def test_search_refuses_a_nan_target():
    with pytest.raises(sizing.SizingError):
        sizing.search([4.0], [5.0], [2.4], target_dbm=math.nan, base=BASE)


def test_table(capsys):
    assert sizing.main([]) == 0
    out = capsys.readouterr().out
    assert "R_L 4 Ohm, Q_L 3, inductor Q 10, inverter 20/48 um, taper 51 um" in out
    assert "among 75 points" in out
    for code in ("63", "32", "16"):
        assert any(line.split()[:1] == [code] for line in out.splitlines())


# reading the bench's log

def recorded():
    return (CASES / "ideal_array_run.txt").read_text()


def test_recorded_log_is_read():
    found = ideal.figures(ideal.read(recorded()))
    assert found["bench.rl_ohm"] == 4.0
    assert found["ideal.63.pout_w"] == pytest.approx(0.0546955)
    assert found["inductor.16.c_in_f"] == pytest.approx(1.22533e-12)
    assert found["slice.16.r_sw_ohm"] == pytest.approx(5.2 * (math.sqrt(0.00208783 / 0.00138558) - 1))
    assert "slice.63.c_in_f" not in found


def test_missing_figure_raises():
    text = "\n".join(line for line in recorded().splitlines() if not line.startswith("slice.32.pout_w"))
    with pytest.raises(ideal.MeasureError, match="slice.32.pout_w"):
        ideal.read(text)


@pytest.mark.parametrize("value", ["abc", "nan", "inf", ""])
def test_garbled_figure_raises(value):
    text = recorded().replace("ideal.16.supply_w = 0.00776387", f"ideal.16.supply_w = {value}")
    assert text != recorded()
    with pytest.raises(ideal.MeasureError):
        ideal.read(text)


def test_repeated_figure_raises():
    with pytest.raises(ideal.MeasureError, match="twice"):
        ideal.read(recorded() + "\ninductor.63.pae = 0.5\n")


def test_empty_log_raises():
    with pytest.raises(ideal.MeasureError):
        ideal.read("")


def test_no_power_raises():
    text = recorded().replace("slice.32.pout_w = 0.00551212", "slice.32.pout_w = 0")
    with pytest.raises(ideal.MeasureError, match="code 32"):
        ideal.figures(ideal.read(text))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ideal.MeasureError, match="ngspice"):
        ideal.simulate(tmp_path / "run")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ideal.MeasureError, match="missing"):
        ideal.simulate(tmp_path / "run", deck=tmp_path / "nothing.sp")


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 {undefined_parameter}\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ideal.MeasureError, match="ngspice failed"):
        ideal.simulate(tmp_path / "run", deck=deck)


def test_step_change_needs_the_step_parameter(tmp_path):
    deck = tmp_path / "nostep.sp"
    deck.write_text(ideal.DECK.read_text().replace("maxstep=2p", "step=2p"))
    with pytest.raises(ideal.MeasureError, match="maxstep"):
        ideal.simulate(tmp_path / "run", deck=deck, maxstep="1p")


# the bench against the module

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return ideal.figures(ideal.read(ideal.simulate(tmp_path_factory.mktemp("ideal_array"))))


def compared(found):
    """The figures that the module predicts, by name."""
    names = []
    for code in ideal.CODES:
        names += [f"ideal.{code}.{name}" for name in ("pout_w", "c_in_f", "pae")]
        names += [f"inductor.{code}.{name}" for name in ("pout_w", "supply_w", "c_in_f")]
        names += [f"slice.{code}.{name}" for name in ("pout_w", "supply_w", "pae", "r_sw_ohm")]
    return {name: found[name] for name in names}


def test_bench_runs_the_design_point(bench):
    point = sizing.DesignPoint()
    assert bench["bench.f0_hz"] == pytest.approx(point.frequency)
    assert bench["bench.vdd_v"] == pytest.approx(point.vdd)
    assert bench["bench.rl_ohm"] == pytest.approx(point.load_ohm)
    assert bench["bench.c_array_f"] == pytest.approx(point.c_array, rel=1e-5)
    assert bench["bench.l_h"] == pytest.approx(point.inductance, rel=1e-5)
    assert bench["bench.r_ind_ohm"] == pytest.approx(point.r_ind, rel=1e-5)
    assert bench["bench.r_n_ohm"] == pytest.approx(point.r_n, rel=1e-5)
    assert bench["bench.r_p_ohm"] == pytest.approx(point.r_p, rel=1e-5)


@pytest.mark.parametrize("code", ideal.CODES)
def test_bench_ideal_run_follows_the_thesis(bench, code):
    point = sizing.DesignPoint()
    assert bench[f"ideal.{code}.pout_w"] == pytest.approx(
        sizing.ideal_output_power(code, point.load_ohm, point.vdd), rel=TOLERANCE)
    assert bench[f"ideal.{code}.c_in_f"] == pytest.approx(sizing.input_capacitance(code, point.c_array), rel=TOLERANCE)
    assert bench[f"ideal.{code}.pae"] == pytest.approx(
        sizing.ideal_pae(code, point.load_ohm, point.c_array, point.frequency), rel=TOLERANCE)


@pytest.mark.parametrize("code", ideal.CODES)
def test_bench_inductor_run_follows_the_loss_model(bench, code):
    point = sizing.DesignPoint()
    pout = sizing.output_power(code, point.load_ohm, point.r_ind, 0.0, point.vdd)
    supply = (sizing.series_power(code, point.load_ohm, point.r_ind, 0.0, point.vdd)
              + sizing.input_capacitance(code, point.c_array) * point.vdd ** 2 * point.frequency)
    assert bench[f"inductor.{code}.pout_w"] == pytest.approx(pout, rel=TOLERANCE)
    assert bench[f"inductor.{code}.supply_w"] == pytest.approx(supply, rel=TOLERANCE)
    assert bench[f"inductor.{code}.c_in_f"] == pytest.approx(sizing.input_capacitance(code, point.c_array), rel=TOLERANCE)


@pytest.mark.parametrize("code", ideal.CODES)
def test_bench_slice_run_follows_the_loss_model(bench, code):
    figures = sizing.evaluate(sizing.DesignPoint(), code)
    assert bench[f"slice.{code}.pout_w"] == pytest.approx(figures.pout, rel=TOLERANCE)
    assert bench[f"slice.{code}.supply_w"] == pytest.approx(figures.array_power, rel=TOLERANCE)
    assert bench[f"slice.{code}.pae"] == pytest.approx(figures.array_efficiency, rel=TOLERANCE)
    assert bench[f"slice.{code}.r_sw_ohm"] == pytest.approx(figures.r_sw, rel=TOLERANCE)


@pytest.mark.parametrize("code", [32, 16])
def test_bench_refuses_the_average_switch_for_idle_units(bench, code):
    point = sizing.DesignPoint()
    average = (point.r_n + point.r_p) / 2 / (2 * N)
    assert bench[f"slice.{code}.r_sw_ohm"] != pytest.approx(average, rel=TOLERANCE)


def test_halving_the_step_moves_no_figure(bench, tmp_path):
    finer = compared(ideal.figures(ideal.read(ideal.simulate(tmp_path, maxstep="1p"))))
    for name, value in compared(bench).items():
        assert finer[name] == pytest.approx(value, rel=TOLERANCE / 10), name
