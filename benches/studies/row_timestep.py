"""Time-step convergence and run time of one row of SCPA6 (deck row_timestep.sp)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

DECK = Path(__file__).with_name("row_timestep.sp")
SLICE = Path(__file__).resolve().parents[2] / "build" / "extracted" / "switch_slice.spice"
KIT = "ihp-sg13g2"
STEPS = ("20p", "10p", "5p", "2.5p", "1.25p", "0.625p")
DEFAULT = "default"
REPEATS = 2

PERIOD = 1 / 2.4e9
VDD = 1.2
START, STOP = 8 * PERIOD, 16 * PERIOD
SIMULATED_NS = 16.5 * PERIOD * 1e9
COLUMNS = ["time", "v(load)", "v(out0)", "v(out8)", "i(vdd)"]
FIGURES = ("fundamental_mv", "hd3_dbc", "duty_a_pct", "duty_b_pct", "phase_deg", "rise_ps", "fall_ps", "supply_ma")


class StudyError(Exception):
    pass


def log_value(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"the log holds {len(found)} lines of '{name}', not one")
    return float(found[0])


def simulate(folder, step):
    """Run the deck once at one step, and return its data file and the transient's CPU seconds."""
    command = ["ngspice", "-b", *([] if step == DEFAULT else ["-D", f"maxstep={step}"]), str(DECK)]
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    data = folder / "row.data"
    data.unlink(missing_ok=True)
    run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{step}.log").write_text(log)
    if run.returncode != 0 or not data.is_file():
        raise StudyError(f"ngspice at step {step} ended with {run.returncode} and wrote no data, see {step}.log")
    return data.read_bytes(), log_value(log, "Transient analysis time"), log_value(log, "Accepted timepoints")


def read(path):
    """The columns of a wrdata file, checked for header, length and order."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise StudyError(f"{path}: the header is not {' '.join(COLUMNS)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise StudyError(f"{path}: a data line is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or not np.isfinite(table).all():
        raise StudyError(f"{path}: the data is not {len(COLUMNS)} finite columns")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0) or time[0] > 0 or time[-1] < 16.4 * PERIOD:
        raise StudyError(f"{path}: time is out of order or stops at {time[-1]:.4g} s")
    return time, table[:, 1:]


def clip(time, value):
    inside = (time > START) & (time < STOP)
    clipped = np.concatenate(([START], time[inside], [STOP]))
    return clipped, np.interp(clipped, time, value)


def harmonic(time, value, order):
    """Amplitude of one harmonic over the window, integrating the piecewise-linear waveform exactly."""
    time, value = clip(time, value)
    omega = 2 * np.pi * order / PERIOD
    slope = np.diff(value) / np.diff(time)
    phasor = np.exp(-1j * omega * time)
    integral = np.sum(phasor[1:] * (1j * value[1:] / omega + slope / omega ** 2)
                      - phasor[:-1] * (1j * value[:-1] / omega + slope / omega ** 2))
    return 2 * abs(integral) / (STOP - START)


def crossings(time, value, level, rising):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, value):
    """50% rising and falling crossings of each of the eight pulses that rise in the window."""
    rises = crossings(time, value, VDD / 2, True)
    rises = rises[(rises >= START) & (rises < STOP)]
    if len(rises) != 8:
        raise StudyError(f"{len(rises)} rising edges in the window, not 8")
    falls = crossings(time, value, VDD / 2, False)
    following = [falls[(falls > rise) & (falls < rise + PERIOD)] for rise in rises]
    if any(len(fall) != 1 for fall in following):
        raise StudyError("a pulse in the window does not fall exactly once within a period")
    return rises, np.array([fall[0] for fall in following])


def edge(time, value, middles, rising):
    """Mean 10-90% time of the edges through the given 50% crossings."""
    low = crossings(time, value, 0.1 * VDD, rising)
    high = crossings(time, value, 0.9 * VDD, rising)
    first, last = (low, high) if rising else (high, low)
    times = []
    for middle in middles:
        before = first[(first <= middle) & (first > middle - PERIOD / 4)]
        after = last[(last >= middle) & (last < middle + PERIOD / 4)]
        if len(before) == 0 or len(after) == 0:
            raise StudyError(f"the edge at {middle * 1e9:.4f} ns does not pass 10% and 90% within a quarter period")
        times.append(after[0] - before[-1])
    return float(np.mean(times))


def figures(path):
    time, columns = read(path)
    load, out_a, out_b, supply = columns.T
    fundamental, third = harmonic(time, load, 1), harmonic(time, load, 3)
    rises_a, falls_a = pulses(time, out_a)
    rises_b, falls_b = pulses(time, out_b)
    centres = (rises_b + falls_b - rises_a - falls_a) / 2
    if np.any(np.abs(centres) > PERIOD / 2):
        raise StudyError(f"{path}: the pulses of A and B do not pair up")
    clipped_time, clipped_supply = clip(time, supply)
    return {
        "fundamental_mv": fundamental * 1e3,
        "hd3_dbc": 20 * np.log10(third / fundamental),
        "duty_a_pct": np.mean(falls_a - rises_a) / PERIOD * 100,
        "duty_b_pct": np.mean(falls_b - rises_b) / PERIOD * 100,
        "phase_deg": np.mean(centres) / PERIOD * 360 - 60,
        "rise_ps": edge(time, out_a, rises_a, True) * 1e12,
        "fall_ps": edge(time, out_a, falls_a, False) * 1e12,
        "supply_ma": -np.trapezoid(clipped_supply, clipped_time) / (STOP - START) * 1e3,
    }


def allowed(reference):
    """A tenth of each figure's margin to the limit it feeds. The supply current feeds none."""
    moves = {
        "fundamental_mv": 0.05 / 63 * reference["fundamental_mv"],
        "hd3_dbc": 0.1 * (-30 - reference["hd3_dbc"]),
        "duty_a_pct": 0.05,
        "duty_b_pct": 0.05,
        "phase_deg": 0.1,
        "rise_ps": 0.1 * (100 - reference["rise_ps"]),
        "fall_ps": 0.1 * (100 - reference["fall_ps"]),
    }
    spent = [name for name, move in moves.items() if move <= 0]
    if spent:
        raise StudyError(f"no margin left on {', '.join(spent)}")
    return moves


def compare(figure, reference):
    """(name, move, allowed move) of every checked figure, against the finer run."""
    return [(name, figure[name] - reference[name], move) for name, move in allowed(reference).items()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="scratch folder for the runs")
    parser.add_argument("--reuse", action="store_true", help="read the data of an earlier run instead of simulating")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    steps = (*STEPS, DEFAULT)
    cost = {}
    if not arguments.reuse:
        folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        for source in (kit, SLICE):
            if not source.is_file():
                raise StudyError(f"{source} is missing")
        shutil.copy(kit, folder / ".spiceinit")
        shutil.copy(SLICE, folder / "switch_slice.spice")

        # every step once, then every step again, taking the lower time of each
        for repeat in range(REPEATS):
            for step in steps:
                data, seconds, points = simulate(folder, step)
                if repeat == 0:
                    (folder / f"{step}.data").write_bytes(data)
                elif data != (folder / f"{step}.data").read_bytes():
                    raise StudyError(f"the two runs at step {step} wrote different data")
                cost[step] = (min(seconds, cost.get(step, (seconds,))[0]), points)
                print(f"run {repeat + 1} step {step}: {seconds:.2f} s, {points:.0f} points", flush=True)

    results = {step: figures(folder / f"{step}.data") for step in steps}
    for step in steps:
        line = " ".join(f"{name} = {results[step][name]:.5f}" for name in FIGURES)
        if step in cost:
            line += f" cpu_s_per_ns = {cost[step][0] / SIMULATED_NS:.3f} points = {cost[step][1]:.0f}"
        print(f"{step}: {line}")

    # each step against half of it, and ngspice's own control against the finest step
    verdicts = []
    for coarse, fine in [*zip(STEPS, STEPS[1:]), (DEFAULT, STEPS[-1])]:
        moves = compare(results[coarse], results[fine])
        worst = max(abs(move) / limit for _, move, limit in moves)
        verdicts.append((coarse, worst <= 1))
        print(f"{coarse} against {fine}: " + ", ".join(f"{name} {move:+.4g} ({limit:.3g})" for name, move, limit in moves)
              + f", worst {worst:.2f} of allowed, {'pass' if worst <= 1 else 'fail'}")
    passing = [step for step, good in verdicts if good and step != DEFAULT]
    print(f"largest passing step: {passing[0] if passing else 'none'}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"row_timestep: {error}")
