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
CHOSEN = "5p"
DEFAULT = "default"
REPEATS = 2

# process section, capacitor section, temperature and supply of the specification's corners
CORNERS = {
    "tt": ("mos_tt", "cap_typ", 27, 1.2),
    "ss_hot": ("mos_ss", "cap_wcs", 125, 1.08),
    "ff_cold": ("mos_ff", "cap_bcs", -40, 1.32),
    "sf": ("mos_sf", "cap_typ", 27, 1.2),
    "fs": ("mos_fs", "cap_typ", 27, 1.2),
}

PERIOD = 1 / 2.4e9
VDD = 1.2
START, STOP = 8 * PERIOD, 16 * PERIOD
SIMULATED_NS = 16.5 * PERIOD * 1e9
COLUMNS = ["time", "v(load)", "v(out0)", "v(out8)", "i(vdd)"]
FIGURES = ("fundamental_mv", "hd3_dbc", "duty_a_pct", "duty_b_pct", "phase_deg", "rise_ps", "fall_ps",
           "fall_rails_ps", "supply_ma")


class StudyError(Exception):
    pass


def log_value(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"the log holds {len(found)} lines of '{name}', not one")
    return float(found[0])


def corner_deck(folder, corner):
    """A copy of the deck in the folder with the corner's sections, temperature and supply."""
    mos, cap, temperature, vdd = CORNERS[corner]
    text = DECK.read_text()
    for old, new in ((".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {mos}\n.temp {temperature}"),
                     (".lib cornerCAP.lib cap_typ", f".lib cornerCAP.lib {cap}"),
                     ("vdd=1.2\n", f"vdd={vdd}\n")):
        if text.count(old) != 1:
            raise StudyError(f"{DECK} does not hold '{old.strip()}' exactly once")
        text = text.replace(old, new)
    path = folder / f"row_{corner}.sp"
    path.write_text(text)
    return path


def simulate(folder, step, repeat, deck=DECK):
    """Run the deck once at one step, keeping its log, and return what it wrote with wrdata."""
    command = ["ngspice", "-b", *([] if step == DEFAULT else ["-D", f"maxstep={step}"]), str(deck)]
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    data = folder / "row.data"
    data.unlink(missing_ok=True)
    run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / f"{step}.run{repeat}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not data.is_file():
        raise StudyError(f"ngspice at step {step} ended with {run.returncode} and wrote no data, see {log}")
    return data.read_bytes()


def cost(folder, step):
    """The lower CPU seconds of the transient over the repeats, and its accepted timepoints."""
    runs = []
    for repeat in range(1, REPEATS + 1):
        path = folder / f"{step}.run{repeat}.log"
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        log = path.read_text(errors="replace")
        runs.append((log_value(log, "Transient analysis time"), log_value(log, "Accepted timepoints")))
    if len({points for _, points in runs}) != 1:
        raise StudyError(f"the runs at step {step} took different timepoints")
    return min(runs)


def read(path):
    """The columns of a wrdata file, checked for header, length and order."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise StudyError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise StudyError(f"{path}: a data line does not hold {len(COLUMNS)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise StudyError(f"{path}: a data line is not all numbers") from None
    if not np.isfinite(table).all():
        raise StudyError(f"{path}: the data holds a value that is not finite")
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


def edge(time, value, middles, rising, levels=None):
    """Mean 10-90% time of the edges through the given 50% crossings.

    With levels None, 10% and 90% are taken between the levels a sixth of a period before and
    after each crossing, so that the droop of a loaded plate is not read as edge. Otherwise
    levels gives the fixed low and high."""
    times = []
    for middle in middles:
        if levels is None:
            before, after = np.interp([middle - PERIOD / 6, middle + PERIOD / 6], time, value)
            low, high = (before, after) if rising else (after, before)
        else:
            low, high = levels
        ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
        first = crossings(time, value, ten if rising else ninety, rising)
        last = crossings(time, value, ninety if rising else ten, rising)
        start = first[(first <= middle) & (first > middle - PERIOD / 4)]
        stop = last[(last >= middle) & (last < middle + PERIOD / 4)]
        if len(start) == 0 or len(stop) == 0:
            raise StudyError(f"the edge at {middle * 1e9:.4f} ns does not pass 10% and 90% within a quarter period")
        times.append(stop[0] - start[-1])
    return float(np.mean(times))


def figures(path):
    time, columns = read(path)
    load, out_a, out_b, supply = columns.T
    fundamental, third = harmonic(time, load, 1), harmonic(time, load, 3)
    try:
        rises_a, falls_a = pulses(time, out_a)
        rises_b, falls_b = pulses(time, out_b)
        rise, fall = edge(time, out_a, rises_a, True), edge(time, out_a, falls_a, False)
        fall_rails = edge(time, out_a, falls_a, False, levels=(0.0, VDD))
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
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
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "fall_rails_ps": fall_rails * 1e12,
        "supply_ma": -np.trapezoid(clipped_supply, clipped_time) / (STOP - START) * 1e3,
    }


def allowed(reference):
    """A tenth of each figure's margin to the limit it feeds, from the finest run.

    The supply current feeds no limit. The fall between the rails is reported but not
    checked, because a loaded plate droops to about its 90% level, so that figure times
    the droop and not the edge."""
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="scratch folder for the runs")
    parser.add_argument("--reuse", action="store_true", help="read the files of an earlier run instead of simulating")
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run only this corner at the chosen step, for its figures")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    if arguments.corner:
        global VDD
        folder.mkdir(parents=True, exist_ok=True)
        for source in (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit", SLICE):
            if not source.is_file():
                raise StudyError(f"{source} is missing")
            shutil.copy(source, folder / source.name)
        VDD = CORNERS[arguments.corner][3]
        path = folder / f"{arguments.corner}.data"
        if not arguments.reuse:
            path.write_bytes(simulate(folder, CHOSEN, 1, corner_deck(folder, arguments.corner)))
        found = figures(path)
        print(f"{arguments.corner} at {CHOSEN}: " + " ".join(f"{name} = {found[name]:.5f}" for name in FIGURES))
        return
    steps = (*STEPS, DEFAULT)
    if not arguments.reuse:
        folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        for source in (kit, SLICE):
            if not source.is_file():
                raise StudyError(f"{source} is missing")
        shutil.copy(kit, folder / ".spiceinit")
        shutil.copy(SLICE, folder / "switch_slice.spice")

        # every step once, then every step again, so that a burst of load hits one run of a step
        for repeat in range(1, REPEATS + 1):
            for step in steps:
                data = simulate(folder, step, repeat)
                if repeat == 1:
                    (folder / f"{step}.data").write_bytes(data)
                elif data != (folder / f"{step}.data").read_bytes():
                    raise StudyError(f"the runs at step {step} wrote different data")
                print(f"run {repeat} at step {step} done", flush=True)

    results = {step: figures(folder / f"{step}.data") for step in steps}
    for step in steps:
        seconds, points = cost(folder, step)
        print(f"{step}: " + " ".join(f"{name} = {results[step][name]:.5f}" for name in FIGURES)
              + f" cpu_s_per_ns = {seconds / SIMULATED_NS:.3f} points = {points:.0f}")

    # each step against half of it, and ngspice's own control against the finest step
    moves = allowed(results[STEPS[-1]])
    print("allowed: " + ", ".join(f"{name} {move:.4g}" for name, move in moves.items()))
    passing = []
    for coarse, fine in [*zip(STEPS, STEPS[1:]), (DEFAULT, STEPS[-1])]:
        ratios = {name: abs(results[coarse][name] - results[fine][name]) / move for name, move in moves.items()}
        failing = [name for name, ratio in ratios.items() if ratio > 1]
        if not failing and coarse != DEFAULT:
            passing.append(coarse)
        print(f"{coarse} against {fine}: " + ", ".join(f"{name} {ratio:.2f}" for name, ratio in ratios.items())
              + (f", fails on {', '.join(failing)}" if failing else ", passes"))
    print(f"largest passing step: {passing[0] if passing else 'none'}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"row_timestep: {error}")
