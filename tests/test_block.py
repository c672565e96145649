import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alfscpaprims import sizing
from alfscpaprims.encoder import nmos_code
from alfscpaprims.measure import MeasureError, block
from alfscpaprims.measure.duty import edges

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "block.sp"

PERIOD = 1 / 2.4e9
VDD = 1.2
TLO = 200e-12
END = TLO + 17 * PERIOD
RAMP = 30e-12

# what the synthetic probes and units carry
LATENCY = 0.37e-9
EDGE = 40e-12


def pulse_train(first, duty, end, edge=EDGE):
    """Corner points of 0 to 1 pulses with linear edges, the 50% crossings at first + k T and
    duty T later."""
    times, levels = [0.0], [0.0]
    for rise in np.arange(first, end, PERIOD):
        fall = rise + duty * PERIOD
        for moment, up in ((rise, True), (fall, False)):
            times += [moment - edge / 2, moment + edge / 2]
            levels += [float(not up), float(up)]
    return np.array(times), np.array(levels)


def trapezoid(amplitude, ramp, end):
    """A +-amplitude square wave with linear edges of ramp seconds, rising through zero at k T."""
    times, levels = [], []
    for start in np.arange(-PERIOD, end + PERIOD, PERIOD):
        times += [start - ramp / 2, start + ramp / 2, start + PERIOD / 2 - ramp / 2, start + PERIOD / 2 + ramp / 2]
        levels += [-amplitude, amplitude, amplitude, -amplitude]
    return np.array(times), np.array(levels)


def supply_spikes(base, height, width, end):
    """Supply current: base plus a triangle of height and width at the start of every cycle."""
    times, levels = [0.0], [base]
    for start in np.arange(TLO, end, PERIOD):
        times += [start, start + width / 2, start + width]
        levels += [base, base + height, base]
    return np.array(times), np.array(levels)


def run(duty=(0.51, 0.52), error=2.0, units=(0.50, 0.53), unit_error=12.0, load=(0.4, 50e-12),
        current=(0.05, 0.1, 40e-12), end=END, drop=None, msb=(0.49, 0.54), msb_error=9.0):
    """Waveforms of a run as {vector: (times, levels)}, and the run's end.

    error, unit_error and msb_error are the B-A phase errors in degrees at the probes, the LSB
    units and the MSB pair, and drop removes the probe A pulse that rises at that time."""
    lead = TLO + LATENCY
    shift = PERIOD / 6
    waves = {"lo_a": pulse_train(TLO, 0.5, end, RAMP), "lo_b": pulse_train(TLO + shift, 0.5, end, RAMP)}
    for names, duties, skew in ((("probe_a", "probe_b"), duty, error), (("xdut.a0", "xdut.b0"), units, unit_error),
                                (("msb_a", "msb_b"), msb, msb_error)):
        # the pulse centres sit (60 + skew) degrees apart
        centre_b = shift + skew / 360 * PERIOD
        waves[names[0]] = pulse_train(lead, duties[0], end)
        waves[names[1]] = pulse_train(lead + centre_b + (duties[0] - duties[1]) * PERIOD / 2, duties[1], end)
    if drop is not None:
        times, levels = waves["probe_a"]
        keep = (times < drop - PERIOD / 4) | (times > drop + 3 * PERIOD / 4)
        waves["probe_a"] = times[keep], levels[keep]
    waves["load"] = trapezoid(*load, end)
    waves["vdd"] = np.array([0.0]), np.array([1.0])
    base, height, width = current
    times, levels = supply_spikes(base, height, width, end)
    waves["i(vdd)"] = times, -levels
    waves["i(vlo_a)"] = waves["i(vlo_b)"] = np.array([0.0]), np.array([0.0])
    return waves, end


def columns():
    return ([f"v({name})" for name in block.VOLTAGES] + [f"i({name})" for name in block.CURRENTS]
            + list(block.PLAIN))


def write(folder, waves, end, states=(15, 16), code=63, rl=4.0, pins=None):
    """block.data and block.setup as the bench writes them."""
    time = np.unique(np.concatenate([times for times, _ in waves.values()] + [[0.0, end]]))
    time = time[(time >= 0) & (time <= end)]
    table = [time]
    for column in columns():
        name = column[2:-1] if column.startswith("v(") else column
        times, levels = waves[name]
        scale = 1.0 if column.startswith("i(") or name == "load" else VDD
        table.append(scale * np.interp(time, times, levels))
    path = Path(folder) / block.DATA
    np.savetxt(path, np.column_stack(table), fmt="%.15e", header="time " + " ".join(columns()), comments=" ")

    levels = {f"code{bit}": VDD * (code >> bit & 1) for bit in range(6)}
    for half, state in zip("ab", states):
        for name, bit in nmos_code(state).bits().items():
            levels[f"{name[:2].lower()}{half}{name[2:]}"] = VDD * bit
    levels |= pins or {}
    lines = [f"rl = {rl:g}"] + [f"v({name})[0] = {value:.6e}" for name, value in levels.items()]
    (Path(folder) / block.SETUP).write_text("\n".join(lines) + "\n")
    return path


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def measure(folder, capsys):
    code = block.main([str(folder)])
    out, err = capsys.readouterr()
    return code, printed(out), err


# hand calculations

def test_figures_of_known_waveforms(tmp_path, capsys):
    amplitude, ramp = 0.4, 50e-12
    base, height, width = 0.05, 0.1, 40e-12
    write(tmp_path, *run(load=(amplitude, ramp), current=(base, height, width)))
    code, found, err = measure(tmp_path, capsys)
    assert code == 0, err

    # A square wave of +-V with linear edges of t_r has harmonics 4V/(k pi) sinc(k pi t_r / T)
    # at odd k, and the exact integral of a piecewise-linear wave finds them to rounding.
    x = math.pi * ramp / PERIOD
    first = 4 * amplitude / math.pi * math.sin(x) / x
    third = 4 * amplitude / (3 * math.pi) * math.sin(3 * x) / (3 * x)
    assert found["fundamental_mv"] == pytest.approx(1e3 * first, rel=1e-5)
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(first ** 2 / 8 / 1e-3), abs=1e-4)
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(third / first), abs=1e-4)

    assert found["duty_a_pct"] == pytest.approx(51.0, abs=1e-4)
    assert found["duty_b_pct"] == pytest.approx(52.0, abs=1e-4)
    assert found["phase_error_deg"] == pytest.approx(2.0, abs=1e-4)
    assert found["unit_duty_a_pct"] == pytest.approx(50.0, abs=1e-4)
    assert found["unit_duty_b_pct"] == pytest.approx(53.0, abs=1e-4)
    assert found["unit_phase_error_deg"] == pytest.approx(12.0, abs=1e-4)
    assert found["msb_duty_a_pct"] == pytest.approx(49.0, abs=1e-4)
    assert found["msb_duty_b_pct"] == pytest.approx(54.0, abs=1e-4)
    assert found["msb_phase_error_deg"] == pytest.approx(9.0, abs=1e-4)

    idd = base + height * width / 2 / PERIOD
    assert found["idd_avg_ma"] == pytest.approx(1e3 * idd, rel=1e-5)
    assert found["idd_peak_ma"] == pytest.approx(1e3 * (base + height), rel=1e-5)
    assert found["efficiency_pct"] == pytest.approx(100 * first ** 2 / 8 / (VDD * idd), rel=1e-5)

    assert (found["code"], found["a_state"], found["b_state"]) == (63, 15, 16)
    assert found["rl_ohm"] == 4
    assert found["period_ps"] == pytest.approx(1e12 * PERIOD, abs=1e-3)
    assert found["lo_phase_deg"] == pytest.approx(60, abs=1e-4)

    # The later probe first moves at TLO + latency + T/6 + 2 deg, so the window opens at the
    # first LO_A edge 6 periods after that, the one of cycle 8.
    assert found["window_start_ns"] == pytest.approx(1e9 * (TLO + 8 * PERIOD), abs=1e-5)


@pytest.mark.parametrize("skew, expected", [(-5.0, -5.0), (65.0, 65.0), (-100.0, -100.0)])
def test_phase_error_in_both_directions(tmp_path, capsys, skew, expected):
    write(tmp_path, *run(error=skew, unit_error=-skew, msb_error=skew / 2))
    code, found, err = measure(tmp_path, capsys)
    assert code == 0, err
    assert found["phase_error_deg"] == pytest.approx(expected, abs=1e-4)
    assert found["unit_phase_error_deg"] == pytest.approx(-expected, abs=1e-4)
    assert found["msb_phase_error_deg"] == pytest.approx(expected / 2, abs=1e-4)


@pytest.mark.parametrize("states, code", [((0, 39), 1), ((39, 0), 32), ((8, 23), 37)])
def test_states_and_code_from_the_pins(tmp_path, capsys, states, code):
    write(tmp_path, *run(), states=states, code=code)
    status, found, err = measure(tmp_path, capsys)
    assert status == 0, err
    assert (found["a_state"], found["b_state"], found["code"]) == (*states, code)
    assert ("unit_phase_error_deg" in found) == bool(code & 1)
    assert ("msb_phase_error_deg" in found) == bool(code & 32)


# a real run against the model

def recorded_run(path=CASES / "block_tt.txt"):
    """{figure: value} of a run's report line as signoff sim prints it."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("block tt: ")]
    if len(lines) != 1:
        raise ValueError(f"{path} holds {len(lines)} report lines of the block bench at tt")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.e]+)", lines[0])}


def test_fundamental_of_the_extracted_block_against_sizing():
    """The report of ``signoff sim signoff/scpa6.toml block --corner tt --samples 0`` on the
    klayout-pex netlist of the block with the tapered slice (tests/cases/block_tt.txt).

    The model puts 480.4 mV on R_L at full code, and the run read 450.0 mV. The coded units of
    the two halves sit 0.63 degrees further apart than 60, which costs 0.3%. The rest is mostly
    TOP's own capacitance to the supplies and the wiring under it (256 fF in the extraction, 4.6%
    of the array), which divides the drive before the resonator, and the switches' wiring. The
    run must land between 85% and 95% of the model, and within 92% to 97% once the phase loss is
    taken out. That catches a factor of two either way, a lost half (50%) and a deficit that
    doubles (88%)."""
    found = recorded_run()
    point = sizing.DesignPoint()
    model = math.sqrt(2 * sizing.evaluate(point, 63).pout * point.load_ohm)
    assert 1e3 * model == pytest.approx(480.4, abs=0.05)
    assert 0.85 < found["fundamental_mv"] / (1e3 * model) < 0.95

    # the phase loss alone, from the run's own unit phase
    phase = math.cos(math.radians((60 + found["unit_phase_error_deg"]) / 2)) / math.cos(math.radians(30))
    assert phase == pytest.approx(0.997, abs=0.002)
    assert 0.92 < found["fundamental_mv"] / (1e3 * model * phase) < 0.97
    assert found["code"] == 63 and (found["a_state"], found["b_state"]) == (15, 16)


def test_recorded_run_without_its_report_line_fails(tmp_path):
    empty = tmp_path / "block_tt.txt"
    empty.write_text("Not a sign-off.\n")
    with pytest.raises(ValueError, match="0 report lines"):
        recorded_run(empty)


def test_bench_resonator_is_the_design_point():
    text = DECK.read_text()
    values = {name: float(value) for name, value in re.findall(r"(?m)^\.param (rl|ql|qind)=(\S+)$", text)}
    point = sizing.DesignPoint()
    assert values == {"rl": point.load_ohm, "ql": point.loaded_q, "qind": point.inductor_q}

    # the deck's L and R_ind, as its expressions give them
    omega = 2 * math.pi * 2.4e9
    assert values["ql"] * values["rl"] / omega == pytest.approx(point.inductance, rel=1e-9)
    assert values["ql"] * values["rl"] / values["qind"] == pytest.approx(point.r_ind, rel=1e-9)


# failing inputs

def _replace_line(number, change):
    def spoil(text):
        lines = text.splitlines()
        lines[number] = change(lines[number])
        return "\n".join(lines) + "\n"
    return spoil


@pytest.mark.parametrize("spoil, says", [
    (None, "block.data is missing"),
    (lambda text: "", "0 lines"),
    (lambda text: text.replace("v(load)", "v(lode)", 1), "no v(load)"),
    (lambda text: text.replace("i(vdd)", "i(vdd2)", 1), "no i(vdd)"),
    (lambda text: text.replace("time", "frequency", 1), "not time"),
    (_replace_line(40, lambda line: line.rsplit(None, 1)[0]), "line 41 has 13 columns"),
    (lambda text: text.replace("msb_b", "msb_c", 1), "no msb_b"),
    (_replace_line(40, lambda line: line.replace("e", "x", 1)), "not all numbers"),
    (_replace_line(40, lambda line: line.rsplit(None, 1)[0] + " nan"), "line 41 holds a value that is not finite"),
])
def test_bad_data_file_fails(tmp_path, capsys, spoil, says):
    path = write(tmp_path, *run())
    if spoil:
        path.write_text(spoil(path.read_text()))
    else:
        path.unlink()
    code, found, err = measure(tmp_path, capsys)
    assert code == 1 and found == {}
    assert says in err


@pytest.mark.parametrize("spoil, says", [
    (None, "block.setup is missing"),
    (lambda text: text.replace("rl = 4", "rl = four"), "not a number"),
    (lambda text: text.replace("rl = 4", "rl: 4"), "line 1 is not 'name = value'"),
    (lambda text: text.replace("v(dfb6)[0]", "v(dfb7)[0]"), "dfb6 is missing"),
    (lambda text: text + "rl = 4\n", "rl is given twice"),
])
def test_bad_setup_file_fails(tmp_path, capsys, spoil, says):
    write(tmp_path, *run())
    path = tmp_path / block.SETUP
    if spoil:
        path.write_text(spoil(path.read_text()))
    else:
        path.unlink()
    code, found, err = measure(tmp_path, capsys)
    assert code == 1 and found == {}
    assert says in err


@pytest.mark.parametrize("pins, says", [
    ({"dca2": VDD}, "tuner A: the pins DC0-3, DF0-6 read 10100000000"),
    ({"dfb2": VDD}, "tuner B: the pins DC0-3, DF0-6 read 11001010000"),
    ({"code3": VDD / 2}, "pin code3 sits at 0.6 V, on neither rail"),
])
def test_pins_that_are_no_setting_fail(tmp_path, capsys, pins, says):
    write(tmp_path, *run(), states=(8, 17), pins=pins)
    code, found, err = measure(tmp_path, capsys)
    assert code == 1 and found == {}
    assert says in err


def test_run_too_short_for_settling_and_eight_cycles_fails(tmp_path, capsys):
    write(tmp_path, *run(end=END - PERIOD))
    code, found, err = measure(tmp_path, capsys)
    assert code == 1 and found == {}
    assert "the run holds 7 whole LO cycles after" in err and "and 8 are measured" in err


def test_probe_pulse_missing_in_the_window_fails(tmp_path, capsys):
    write(tmp_path, *run(drop=TLO + LATENCY + 10 * PERIOD))
    code, found, err = measure(tmp_path, capsys)
    assert code == 1 and found == {}
    assert "v(probe_a) rises 7 times in the 8 cycles" in err


def test_probe_that_never_toggles_fails(tmp_path, capsys):
    waves, end = run()
    waves["probe_b"] = np.array([0.0]), np.array([0.0])
    write(tmp_path, waves, end)
    code, found, err = measure(tmp_path, capsys)
    assert code == 1 and "v(probe_b) does not toggle" in err


def test_run_with_a_cycle_less_fails(tmp_path):
    waves, end = run()
    write(tmp_path, waves, end)
    data = block.read_data(tmp_path / block.DATA)
    found = block.figures(data, block.read_setup(tmp_path / block.SETUP))
    start = found["window_start_ns"] * 1e-9
    rises = edges(data["time"], data["lo_a"], data["vdd"], "lo_a").rises
    last = rises[rises >= start][block.CYCLES - 1]
    short = {name: values[data["time"] < last + PERIOD / 2] for name, values in data.items()}
    with pytest.raises(MeasureError, match="holds 7 whole LO cycles"):
        block.output(short, rl=4.0, earliest=start)


def test_command_reads_signoff_dir(tmp_path):
    write(tmp_path, *run())
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    command = [sys.executable, "-m", "alfscpaprims.measure.block"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["duty_a_pct"] == pytest.approx(51.0, abs=1e-4)

    (tmp_path / block.DATA).write_text("garbage\n")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1


# INL at code 32 implied by the fundamentals at codes 63 and 32

@pytest.mark.parametrize("full, half, expected", [(373.02, 199.37, 1.6719), (280.75, 155.21, 2.8290),
                                                  (400.0, 400.0 * 32 / 63, 0.0), (400.0, 200.0, -0.5)])
def test_implied_inl_by_hand(full, half, expected):
    """The first block's runs at tt and ss_hot (design review, finding 14), a straight line, and a
    half-code amplitude below the line."""
    assert block.implied_inl(full, half) == pytest.approx(expected, abs=1e-4)


def test_implied_inl_is_not_symmetric_in_its_inputs():
    assert block.implied_inl(373.02, 199.37) > 1.6
    assert block.implied_inl(199.37, 373.02) > 80


@pytest.mark.parametrize("full, half", [(0.0, 199.37), (373.02, -1.0), (float("nan"), 199.37), (373.02, "199.37"),
                                        (373.02, float("inf"))])
def test_implied_inl_of_a_bad_fundamental_fails(full, half):
    with pytest.raises(block.MeasureError):
        block.implied_inl(full, half)


def test_implied_inl_of_a_code_outside_the_range_fails():
    with pytest.raises(block.MeasureError):
        block.implied_inl(373.02, 199.37, code=63)
