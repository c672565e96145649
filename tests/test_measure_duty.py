import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alfscpaprims.measure import MeasureError, duty, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"

# duty_trim and tuner_step rows of the specification
ERROR_LIMIT = 0.5
STEP_LIMIT = 2.0

PERIOD = 1 / 2.4e9
QUIET = 1e-9

# the states change 0.4 periods after an LO_A rise
STARTUP = QUIET + 0.4 * PERIOD

# edges of the written waveforms
RISE = 30e-12
FALL = 90e-12
BIT_EDGE = 20e-12


def tuner(first=45.0, fine=0.25, coarse=None):
    """Duty in percent of the 40 states, with every fine step alike and every coarse step alike."""
    steps = [fine if (state + 1) % 8 or coarse is None else coarse for state in range(39)]
    return first + np.concatenate([[0.0], np.cumsum(steps)])


def waves(curves, latency=(0.3, 0.3), hold=4, inverts=(False, False), tail=3, silent=None):
    """Edges of both LO paths, the state starts and the end of the run.

    Latency and hold are in LO periods. The probe pulse launched by each LO rise has
    the duty of the state at that rise, and probe A skips every pulse of state silent."""
    starts = np.array([0.0, *(STARTUP + state * hold * PERIOD for state in range(1, 40))])
    end = STARTUP + 40 * hold * PERIOD + tail * PERIOD
    signals = {}
    for path, shift, delay, invert in zip(duty.PATHS, (0, PERIOD / 6), latency, inverts):
        rises = np.arange(QUIET + shift, end, PERIOD)
        falls = rises + PERIOD / 2
        signals[f"lo_{path}"] = duty.Edges(rises, falls[falls < end], False)

        state = np.searchsorted(starts, rises, side="right") - 1
        high = np.asarray(curves[path])[state] / 100 * PERIOD
        lead = rises + delay * PERIOD
        if path == "a" and silent is not None:
            lead, high = lead[state != silent], high[state != silent]
        own_rises, own_falls = (lead + PERIOD - high, lead) if invert else (lead, lead + high)
        signals[f"probe_{path}"] = duty.Edges(own_rises[own_rises < end], own_falls[own_falls < end], invert)
    return signals, starts, end


def pattern(state):
    coarse, fine = divmod(state, 8)
    return tuple(coarse > bit for bit in range(4)) + tuple(fine > bit for bit in range(7))


def ramps(high, rises, falls, rise, fall):
    """Corner points of a waveform with linear edges centred on the given times."""
    times, levels = [0.0], [float(high)]
    for moment, up in sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls]):
        ramp = rise if up else fall
        times += [moment - ramp / 2, moment + ramp / 2]
        levels += [float(not up), float(up)]
    return np.array(times), np.array(levels)


def write(folder, signals, starts, end, supply=1.2, sequence=range(40), codes=None, early=0.0):
    """duty.data as the bench's wrdata writes it.

    sequence gives the state of each slot, codes replaces the bits of some slots, and
    the coarse bits switch early seconds ahead of the fine ones."""
    codes = {slot: pattern(state) for slot, state in enumerate(sequence)} | (codes or {})
    waveforms = {name: ramps(signal.high, signal.rises, signal.falls, RISE, FALL) for name, signal in signals.items()}
    for bit, name in enumerate((*duty.COARSE, *duty.FINE)):
        moments = np.array(starts[1:]) - (early if bit < len(duty.COARSE) else 0)
        levels = [codes[slot][bit] for slot in range(40)]
        rises = [moments[slot - 1] for slot in range(1, 40) if levels[slot] and not levels[slot - 1]]
        falls = [moments[slot - 1] for slot in range(1, 40) if levels[slot - 1] and not levels[slot]]
        waveforms[name] = ramps(levels[0], rises, falls, BIT_EDGE, BIT_EDGE)
    waveforms["vdd"] = (np.array([0.0]), np.array([1.0]))

    time = np.unique(np.concatenate([times for times, _ in waveforms.values()] + [[end]]))
    time = time[time <= end]
    columns = [time] + [supply * np.interp(time, *waveforms[name]) for name in duty.VECTORS]
    header = "time " + " ".join(f"v({name})" for name in duty.VECTORS)
    path = Path(folder) / duty.DATA
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments=" ")
    return path


def figures(curve_a, curve_b):
    flat = np.zeros(40)
    return duty.figures({"a": curve_a, "b": curve_b}, {"a": flat, "b": flat},
                        {"a": (1e-10, 1e-10), "b": (1e-10, 1e-10)}, 60.0, PERIOD)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# a second simulation

def test_pulses_from_ngspice(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    spiceinit = Path(os.environ["PDK_ROOT"], KIT, "libs.tech/ngspice/.spiceinit")
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    shutil.copy(CASES / "duty_pulse.sp", tmp_path)
    run_ngspice(tmp_path, "duty_pulse.sp", environment={**os.environ, "PDK": KIT})

    data = duty.read_data(tmp_path / duty.DATA)
    time, supply = data["time"], data["vdd"]
    signals = {name: duty.edges(time, data[name], supply, name) for name in ("lo_a", "lo_b", "probe_a", "probe_b")}
    found = duty.analyse(signals, duty.state_starts(time, data, supply), time[-1])

    # high time tr/2 + pw + tf/2 on A, and the period less the low time on the inverting B
    hand_a = (30e-12 / 2 + 150e-12 + 80e-12 / 2) / PERIOD * 100
    hand_b = (PERIOD - (80e-12 / 2 + 100e-12 + 30e-12 / 2)) / PERIOD * 100
    assert (hand_a, hand_b) == pytest.approx((49.2, 62.8))
    assert found["curves"]["a"] == pytest.approx(np.full(40, hand_a), abs=0.02)
    assert found["curves"]["b"] == pytest.approx(np.full(40, hand_b), abs=0.02)
    assert duty.wrap(found["phases"]["b"] - found["phases"]["a"]) - 60 == pytest.approx(np.full(40, 5.0), abs=0.05)
    assert found["lo_phase"] == pytest.approx(60, abs=0.01)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert found["latencies"]["a"] == pytest.approx((340e-12 - PERIOD / 2 - 5e-12, 130e-12), rel=1e-4)

    # probes of a fixed duty give no step ratio
    assert duty.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "path A: the fine states move" in err


# phase

# probe A sits at -18 degrees after a latency of 0.3 periods and at 151 degrees after 0.77
@pytest.mark.parametrize("latency, skew, expected", [(0.3, 65, 5.0), (0.3, -65, -125.0), (0.77, 65, 5.0)])
def test_phase_between_the_probes(latency, skew, expected):
    curve = tuner()
    extra = ((skew - 60) / 360) % 1
    found = duty.figures(**duty.analyse(*waves({"a": curve, "b": curve}, latency=(latency, latency + extra))))
    assert found["phase_error_deg"] == pytest.approx(expected, abs=0.05)
    assert found["lo_phase_deg"] == pytest.approx(60, abs=1e-6)
    assert found["a_state"] == found["b_state"] == 20


@pytest.mark.parametrize("angle, wrapped", [(-295, 65), (180, 180), (-180, 180), (190, -170), (-65, -65)])
def test_wrap(angle, wrapped):
    assert duty.wrap(angle) == pytest.approx(wrapped)


# latency and state windows

def test_late_probe_gives_each_state_its_own_duty():
    curves = {"a": tuner(), "b": tuner(first=46.0, fine=0.2, coarse=0.3)}
    found = duty.analyse(*waves(curves, latency=(2.3, 2.3)))
    assert found["curves"]["a"] == pytest.approx(curves["a"], abs=1e-9)
    assert found["curves"]["b"] == pytest.approx(curves["b"], abs=1e-9)

    # the falling edge moves with the duty, from 45 % to 54.75 %
    assert found["latencies"]["a"] == pytest.approx(((2.3 - 0.05) * PERIOD, (2.3 + 0.0475) * PERIOD))


def test_state_too_short_for_latency_and_three_periods_fails():
    with pytest.raises(MeasureError, match=r"path A, state 0: the window .* ends at"):
        duty.analyse(*waves({"a": tuner(), "b": tuner()}, latency=(2.3, 2.3), hold=3))


def test_probe_that_stops_for_one_state_fails():
    curves = {"a": tuner(), "b": tuner()}
    with pytest.raises(MeasureError, match=r"v\(probe_a\) falls out of step .* in state 20"):
        duty.analyse(*waves(curves, silent=20))

    # the window alone finds the gap too
    latencies = duty.analyse(*waves(curves))["latencies"]["a"]
    signals, starts, end = waves(curves, silent=20)
    with pytest.raises(MeasureError, match=r"path A, state 20: the window"):
        duty.duty_curve([*np.maximum(starts, QUIET), end], signals["probe_a"], latencies, PERIOD, "a")


def _extra_pulse(probe, end):
    return duty.Edges(np.r_[QUIET - 0.5 * PERIOD, probe.rises], np.r_[QUIET - 0.3 * PERIOD, probe.falls], False)


def _stops_early(probe, end):
    return duty.Edges(probe.rises[probe.rises < end - 10 * PERIOD], probe.falls[probe.falls < end - 10 * PERIOD], False)


def _ahead(probe, end):
    return duty.Edges(probe.rises - 0.4 * PERIOD, probe.falls - 0.4 * PERIOD, False)


@pytest.mark.parametrize("spoil, says", [
    (_extra_pulse, "has 165 edges of one kind against 164"),
    (_stops_early, "misses 10 edges"),
    (_ahead, "comes before its LO edge"),
])
def test_probe_edges_that_do_not_match_the_lo_fail(spoil, says):
    signals, starts, end = waves({"a": tuner(), "b": tuner()})
    with pytest.raises(MeasureError, match=says):
        duty.latency(signals["lo_a"], spoil(signals["probe_a"], end), PERIOD, starts, end, "a")


def test_run_that_ends_in_the_last_state_window_fails():
    with pytest.raises(MeasureError, match=r"path A, state 39: fewer than two whole periods"):
        duty.analyse(*waves({"a": tuner(), "b": tuner()}, latency=(0.9, 0.9), tail=0))


# figures

@pytest.mark.parametrize("far, near", [("a", "b"), ("b", "a")])
def test_worse_path_is_reported(far, near):
    # the path far from 50 % has the smaller step ratio
    found = figures(**{f"curve_{far}": tuner(first=50.3, coarse=0.375), f"curve_{near}": tuner(first=50.2, coarse=0.45)})
    assert found["error_pct"] == pytest.approx(0.3)
    assert found["step_ratio"] == pytest.approx(1.8)
    assert found[f"{far}_error_pct"] == pytest.approx(0.3)
    assert found[f"{near}_error_pct"] == pytest.approx(0.2)
    assert found[f"{far}_step_ratio"] == pytest.approx(1.5)
    assert found[f"{near}_step_ratio"] == pytest.approx(1.8)


@pytest.mark.parametrize("first, fine, error, fails", [
    (50.51, 0.25, 0.51, True),
    (50.49, 0.25, 0.49, False),
    (49.49, -0.25, 0.51, True),
    (49.51, -0.25, 0.49, False),
])
def test_error_either_side_of_the_limit(first, fine, error, fails):
    found = figures(tuner(), tuner(first=first, fine=fine))
    assert found["error_pct"] == pytest.approx(error)
    assert (found["error_pct"] > ERROR_LIMIT) == fails
    assert found["b_state"] == 0


@pytest.mark.parametrize("coarse, ratio, fails", [(0.505, 2.02, True), (0.495, 1.98, False)])
def test_step_ratio_either_side_of_the_limit(coarse, ratio, fails):
    found = figures(tuner(coarse=coarse), tuner())
    assert found["step_ratio"] == pytest.approx(ratio)
    assert (found["step_ratio"] > STEP_LIMIT) == fails


def test_step_ratio_counts_one_coarse_step():
    steps = np.full(39, 0.25)
    steps[15] = 0.625
    assert duty.path_figures(45 + np.concatenate([[0], np.cumsum(steps)]))["step_ratio"] == pytest.approx(2.5)

    # a coarse step backwards counts by its size
    steps[15] = -0.55
    found = duty.path_figures(45 + np.concatenate([[0], np.cumsum(steps)]))
    assert found["step_ratio"] == pytest.approx(2.2)
    assert found["range_pct"] == pytest.approx(found["max_pct"] - found["min_pct"])


def test_tie_takes_the_lower_state():
    curve = tuner(first=30.0)
    curve[[5, 9]] = 49.75, 50.25
    found = duty.path_figures(curve)
    assert (found["state"], found["error_pct"]) == (5, 0.25)
    assert found["mid_pct"] == curve[20]


# the bench's file

def round_trip(folder, capsys, **options):
    curves = {"a": tuner(), "b": tuner(first=47.0, fine=0.2, coarse=0.35)}
    write(folder, *waves(curves, latency=(0.3, 0.4), inverts=(False, True)), **options)
    code = duty.main([str(folder)])
    out, err = capsys.readouterr()
    return curves, code, printed(out), err


def test_file_round_trip(tmp_path, capsys):
    curves, code, found, err = round_trip(tmp_path, capsys, supply=1.32)
    assert code == 0, err

    # the threshold follows v(vdd): a fixed 0.6 V would misread the duty by 1.3 points
    # printed to six digits
    assert [found[f"a_k{state:02d}_pct"] for state in range(40)] == pytest.approx(curves["a"], abs=1e-4)
    assert [found[f"b_k{state:02d}_pct"] for state in range(40)] == pytest.approx(curves["b"], abs=1e-4)
    assert found["a_state"] == 20 and found["b_state"] == 14
    assert found["error_pct"] == pytest.approx(0.05, abs=1e-5)
    assert found["step_ratio"] == pytest.approx(1.75, abs=1e-5)
    assert found["period_ps"] == pytest.approx(PERIOD * 1e12, abs=1e-3)
    assert found["latency_a_ps"] == pytest.approx((0.3 + 0.0475) * PERIOD * 1e12, abs=1e-3)
    assert found["lo_phase_deg"] == pytest.approx(60, abs=1e-4)
    names = ["error_pct", "step_ratio", "phase_error_deg", "a_error_pct", "b_error_pct", "a_step_ratio",
             "b_step_ratio", "a_state", "b_state", "a_range_pct", "b_range_pct", "a_min_pct", "a_max_pct",
             "b_min_pct", "b_max_pct", "a_mid_pct", "b_mid_pct", "latency_a_ps", "latency_b_ps", "lo_phase_deg",
             "period_ps", "a_k00_pct", "a_k39_pct", "b_k00_pct", "b_k39_pct"]
    assert set(found) >= set(names)


@pytest.mark.parametrize("early, says", [(30e-12, None), (60e-12, "state 15 comes before state 8")])
def test_coarse_bits_ahead_of_the_fine_ones(tmp_path, capsys, early, says):
    curves, code, found, err = round_trip(tmp_path, capsys, early=early)
    if says:
        assert code == 1 and says in err
    else:
        assert code == 0, err
        assert found["a_k08_pct"] == pytest.approx(curves["a"][8], abs=1e-4)


@pytest.mark.parametrize("options, says", [
    ({"sequence": [*range(17), *range(18, 40), 39]}, "state 17 is missing"),
    ({"sequence": [*range(10), 8, *range(11, 40)]}, "state 8 appears again after state 9"),
    ({"sequence": [*range(5), 6, 5, *range(7, 40)]}, "state 6 comes before state 5"),
    ({"codes": {25: pattern(25)[:7] + (True,) + pattern(25)[8:]}}, "hold no state"),
])
def test_bad_tuner_bits_fail(tmp_path, capsys, options, says):
    curves, code, found, err = round_trip(tmp_path, capsys, **options)
    assert code == 1 and found == {}
    assert says in err


def _replace_line(number, change):
    def spoil(text):
        lines = text.splitlines()
        lines[number] = change(lines[number])
        return "\n".join(lines) + "\n"
    return spoil


@pytest.mark.parametrize("spoil, says", [
    (None, "missing"),
    (lambda text: "", "0 lines"),
    (lambda text: text.replace("v(dc2)", "v(dcx)", 1), "no v(dc2)"),
    (lambda text: text.replace("time", "frequency", 1), "not time"),
    (_replace_line(40, lambda line: line.rsplit(None, 1)[0]), "line 41 has 16 columns"),
    (_replace_line(40, lambda line: line.replace("e", "x", 1)), "not all numbers"),
    (_replace_line(40, lambda line: line.rsplit(None, 1)[0] + " nan"), "line 41 holds a value that is not finite"),
])
def test_bad_file_fails(tmp_path, capsys, spoil, says):
    if spoil:
        path = write(tmp_path, *waves({"a": tuner(), "b": tuner()}))
        path.write_text(spoil(path.read_text()))
    assert duty.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and says in err


def test_file_without_lo_edges_fails(tmp_path, capsys):
    signals, starts, end = waves({"a": tuner(), "b": tuner()})
    signals["lo_a"] = duty.Edges(np.array([]), np.array([]), False)
    write(tmp_path, signals, starts, end)
    assert duty.main([str(tmp_path)]) == 1
    assert "v(lo_a) has 0 rising edges" in capsys.readouterr().err


def test_command_reads_signoff_dir(tmp_path):
    write(tmp_path, *waves({"a": tuner(), "b": tuner()}))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    command = [sys.executable, "-m", "alfscpaprims.measure.duty"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["error_pct"] == pytest.approx(0, abs=1e-6)

    (tmp_path / duty.DATA).write_text("garbage\n")
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
