"""Duty cycle, tuner step and A-B phase of both LO paths from what the duty bench writes."""

import argparse
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from alfscpaprims.measure import MeasureError, report

DATA = "duty.data"
PATHS = ("a", "b")
STATES = 40
MID_STATE = 20
COARSE = tuple(f"dc{bit}" for bit in range(4))
FINE = tuple(f"df{bit}" for bit in range(7))
VECTORS = ("lo_a", "lo_b", "probe_a", "probe_b", "vdd", *COARSE, *FINE)
LO_SKEW_DEG = 60.0

# A level counts only outside mid-supply +-10% to keep ripple near the threshold from
# making extra edges. The edge time is still the interpolated mid-supply crossing.
HYSTERESIS = 0.1

TRANSITION = 50e-12
PERIOD_MATCH = 1e-3

# A mean fine step below 0.001 points (4 fs) fails, because a tuner that does nothing
# still shows steps of about 1e-5 points from interpolation.
FINE_FLOOR = 1e-3

# Both window limits get 1 ps of slack, because bits that switch on an LO edge put
# a window's edge exactly on its limit.
SLACK = 1e-12

Edges = namedtuple("Edges", "rises falls high")


def read_data(path):
    """{vector: samples} from a wrdata file with a header, all columns finite and time in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the bench did not run or wrote elsewhere")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} has {len(lines)} lines, and a header and a transient run are expected")
    header = [word.lower() for word in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: the header begins with {lines[0][0]}, not time")
    missing = [name for name in VECTORS if f"v({name})" not in header]
    if missing:
        raise MeasureError(f"{path}: the header has no v({missing[0]})")
    columns = {name: header.index(f"v({name})") for name in VECTORS}

    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} columns and the header {len(header)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: the data are not all numbers") from None
    if not np.isfinite(table).all():
        row = np.flatnonzero(~np.isfinite(table).all(axis=1))[0]
        raise MeasureError(f"{path}: line {row + 2} holds a value that is not finite")

    data = {"time": table[:, 0], **{name: table[:, column] for name, column in columns.items()}}
    if (np.diff(data["time"]) < 0).any():
        raise MeasureError(f"{path}: time goes backwards")
    if not (data["vdd"] > 0).all():
        raise MeasureError(f"{path}: v(vdd) is not positive throughout")
    return data


def edges(time, value, supply, name):
    """Rising and falling mid-supply crossings, and whether the level before the first edge is high."""
    offset = value - supply / 2
    band = HYSTERESIS * supply
    level = np.where(offset > band, 1, np.where(offset < -band, -1, 0))
    known = np.flatnonzero(level)
    if not known.size:
        raise MeasureError(f"v({name}) stays near mid-supply")
    sides = level[known]
    turns = known[1:][sides[1:] != sides[:-1]]

    # the edge is the last mid-supply crossing before the new side is reached
    above = offset > 0
    crossings = np.flatnonzero(above[1:] != above[:-1])
    before = crossings[np.searchsorted(crossings, turns) - 1]
    times = time[before] - offset[before] * (time[before + 1] - time[before]) / (offset[before + 1] - offset[before])
    rising = sides[1:][sides[1:] != sides[:-1]] > 0
    return Edges(times[rising], times[~rising], bool(sides[0] > 0))


def decode(pattern):
    """The state k = 8c + f of a thermometer pattern of the coarse then fine bits, or None."""
    coarse, fine = pattern[:len(COARSE)], pattern[len(COARSE):]
    c, f = sum(coarse), sum(fine)
    if list(coarse) != [True] * c + [False] * (len(COARSE) - c) or list(fine) != [True] * f + [False] * (len(FINE) - f):
        return None
    return 8 * c + f


def state_starts(time, bits, supply):
    """The time at which each state 0..39 is first held, from the tuner bits."""
    names = (*COARSE, *FINE)
    pattern, events = [], []
    for index, name in enumerate(names):
        found = edges(time, bits[name], supply, name)
        pattern.append(found.high)
        level = found.high
        for moment in np.sort(np.concatenate([found.rises, found.falls])):
            level = not level
            events.append((moment, index, level))
    events.sort()

    # a pattern held for less than a transition is skipped, whatever it decodes to
    bounds = [time[0], *(moment for moment, _, _ in events), time[-1]]
    held, settled = [], time[0]
    for number in range(len(bounds) - 1):
        if number:
            pattern[events[number - 1][1]] = events[number - 1][2]
        start, stop = bounds[number], bounds[number + 1]
        state = decode(pattern)
        if stop - start <= TRANSITION or state is None:
            continue
        if start - settled > TRANSITION:
            raise MeasureError(f"the tuner bits hold no state from {settled * 1e9:.3f} to {start * 1e9:.3f} ns")
        if not held or held[-1][1] != state:
            held.append((start, state))
        settled = stop
    if time[-1] - settled > TRANSITION:
        raise MeasureError(f"the tuner bits hold no state after {settled * 1e9:.3f} ns")

    sequence = [state for _, state in held]
    if sequence != list(range(STATES)):
        index = next(index for index, state in enumerate([*sequence, None]) if state != index)
        state = sequence[index] if index < len(sequence) else None
        if state is not None and state < index:
            problem = f"state {state} appears again after state {index - 1}"
        elif index in sequence:
            problem = f"state {state} comes before state {index}"
        else:
            problem = f"state {index} is missing"
        raise MeasureError(f"the tuner bits do not step through the {STATES} states in order, {problem}")
    return np.array([start for start, _ in held])


def wrap(degrees):
    """An angle in (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def centres(signal):
    """The middle of every whole high pulse."""
    following = np.searchsorted(signal.falls, signal.rises, side="right")
    whole = following < len(signal.falls)
    return (signal.rises[whole] + signal.falls[following[whole]]) / 2


def phase(times, period):
    """Circular mean of times modulo the period, in degrees."""
    angles = 2 * np.pi * (np.asarray(times) % period) / period
    return math.degrees(math.atan2(np.sin(angles).mean(), np.cos(angles).mean()))


def lo_period(lo_a, lo_b):
    """The mean spacing of LO_A's rising edges, which LO_B must share."""
    periods = []
    for name, signal in (("lo_a", lo_a), ("lo_b", lo_b)):
        if len(signal.rises) < 2:
            raise MeasureError(f"v({name}) has {len(signal.rises)} rising edges, and a running LO is expected")
        periods.append((signal.rises[-1] - signal.rises[0]) / (len(signal.rises) - 1))
    if abs(periods[1] / periods[0] - 1) > PERIOD_MATCH:
        raise MeasureError(f"the LO periods differ, {periods[0] * 1e12:.3f} ps on A and {periods[1] * 1e12:.3f} ps on B")
    return periods[0]


def latency(lo, probe, period, starts, end, path):
    """Least and largest delay from each LO edge to the probe's own edge, matched by order."""
    if not len(probe.rises) or not len(probe.falls):
        raise MeasureError(f"v(probe_{path}) does not toggle")
    inverts = probe.high != lo.high
    pairs = ((lo.rises, probe.falls if inverts else probe.rises), (lo.falls, probe.rises if inverts else probe.falls))
    delays = []
    for source, own in pairs:
        if len(own) > len(source):
            raise MeasureError(f"v(probe_{path}) has {len(own)} edges of one kind against {len(source)} of v(lo_{path})")
        delay = own - source[:len(own)]

        # a lost or extra probe pulse shifts every later pair by a whole period
        jumps = np.flatnonzero(np.abs(delay - delay[0]) > period / 2)
        if jumps.size:
            moment = source[jumps[0]]
            state = np.searchsorted(starts, moment, side="right") - 1
            raise MeasureError(f"v(probe_{path}) falls out of step with v(lo_{path}) in state {state} at "
                               f"{moment * 1e9:.3f} ns, its delay moves from {delay[0] * 1e12:.1f} to "
                               f"{delay[jumps[0]] * 1e12:.1f} ps")
        delays.append(delay)
    delays = np.concatenate(delays)
    if delays.min() <= 0:
        raise MeasureError(f"an edge of v(probe_{path}) comes before its LO edge")
    least, longest = delays.min(), delays.max()

    # LO edges too late to reach the probe before the end have no partner
    for source, own in pairs:
        if len(source) > len(own) and source[len(own)] <= end - longest:
            raise MeasureError(f"v(probe_{path}) misses {len(source) - len(own)} edges of v(lo_{path}) "
                               f"from {source[len(own)] * 1e9:.3f} ns")
    return least, longest


def duty_curve(starts, probe, latencies, period, path="a"):
    """Duty in percent and phase in degrees of every state, from starts t_0 .. t_39 and the end of the run."""
    least, longest = latencies

    # With four periods per state, a window fits only if the bits do not switch within
    # L_max - L_min after the LO edge that launches a probe rise.
    duties, phases = [], []
    for state in range(STATES):
        begin = starts[state] + longest + period
        stop = starts[state + 1] + least
        first = np.searchsorted(probe.rises, begin - SLACK)
        rises = probe.rises[first:first + 3]
        if len(rises) < 3:
            raise MeasureError(f"path {path.upper()}, state {state}: fewer than two whole periods after {begin * 1e9:.3f} ns")
        if rises[-1] > stop + SLACK:
            raise MeasureError(f"path {path.upper()}, state {state}: the window from {begin * 1e9:.3f} ns ends at "
                               f"{rises[-1] * 1e9:.3f} ns, after the next state reaches the probe at {stop * 1e9:.3f} ns")
        falls = probe.falls[np.searchsorted(probe.falls, rises[:2], side="right")]
        duties.append(50 * ((falls - rises[:2]) / np.diff(rises)).sum())
        phases.append(phase((rises[:2] + falls) / 2, period))
    return np.array(duties), np.array(phases)


def path_figures(curve):
    """Figures of one path from its 40 duties in percent."""
    curve = np.asarray(curve, dtype=float)
    distance = np.abs(curve - 50)
    steps = np.abs(np.diff(curve))
    fine = steps[[(state + 1) % 8 != 0 for state in range(STATES - 1)]].mean()
    if not fine > FINE_FLOOR:
        raise MeasureError(f"the fine states move the duty cycle by {fine:.2g} points on average")
    state = int(np.argmin(distance))
    return {"error_pct": distance[state], "step_ratio": steps.max() / fine, "state": state,
            "range_pct": curve.max() - curve.min(), "min_pct": curve.min(), "max_pct": curve.max(),
            "mid_pct": curve[MID_STATE]}


def figures(curves, phases, latencies, lo_phase, period):
    """The printed figures in order. error_pct and step_ratio are the ones that the specification bounds."""
    paths = {}
    for path in PATHS:
        try:
            paths[path] = path_figures(curves[path])
        except MeasureError as error:
            raise MeasureError(f"path {path.upper()}: {error}") from None
    a, b = paths["a"], paths["b"]
    found = {
        "error_pct": max(a["error_pct"], b["error_pct"]),
        "step_ratio": max(a["step_ratio"], b["step_ratio"]),
        "phase_error_deg": wrap(phases["b"][b["state"]] - phases["a"][a["state"]]) - LO_SKEW_DEG,
    }
    for name in ("error_pct", "step_ratio", "state", "range_pct"):
        found.update((f"{path}_{name}", paths[path][name]) for path in PATHS)
    for path in PATHS:
        found.update((f"{path}_{name}", paths[path][name]) for name in ("min_pct", "max_pct"))
    found.update((f"{path}_mid_pct", paths[path]["mid_pct"]) for path in PATHS)
    found.update((f"latency_{path}_ps", latencies[path][1] * 1e12) for path in PATHS)
    found.update((f"latency_{path}_min_ps", latencies[path][0] * 1e12) for path in PATHS)
    found["lo_phase_deg"] = lo_phase
    found["period_ps"] = period * 1e12
    for path in PATHS:
        found.update((f"{path}_k{state:02d}_pct", value) for state, value in enumerate(curves[path]))
    return found


def analyse(signals, starts, end):
    """Curves, phases and latencies of both paths from the edges of the LO and probe signals."""
    period = lo_period(signals["lo_a"], signals["lo_b"])
    lo_phase = wrap(phase(centres(signals["lo_b"]), period) - phase(centres(signals["lo_a"]), period))
    curves, phases, latencies = {}, {}, {}
    for path in PATHS:
        lo, probe = signals[f"lo_{path}"], signals[f"probe_{path}"]
        latencies[path] = latency(lo, probe, period, starts, end, path)

        # a state can reach the probe only once the LO runs
        first = min(lo.rises[0], lo.falls[0])
        bounds = [*np.maximum(starts, first), end]
        curves[path], phases[path] = duty_curve(bounds, probe, latencies[path], period, path)
    return {"curves": curves, "phases": phases, "latencies": latencies, "lo_phase": lo_phase, "period": period}


def measure(folder):
    data = read_data(Path(folder) / DATA)
    time, supply = data["time"], data["vdd"]
    signals = {name: edges(time, data[name], supply, name) for name in ("lo_a", "lo_b", "probe_a", "probe_b")}
    starts = state_starts(time, data, supply)
    return figures(**analyse(signals, starts, time[-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alfscpaprims.measure.duty",
                                     description="Print the duty-cycle figures of both LO paths from the duty bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")
    return report("duty", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
