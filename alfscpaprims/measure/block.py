"""Output, supply current, and duty and phase at the probes of scpa6 from what the block bench writes."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from alfscpaprims.encoder import STATES, nmos_code
from alfscpaprims.measure import MeasureError, report
from alfscpaprims.measure.duty import centres, edges, phase, wrap
from alfscpaprims.design import BITS

DATA = "block.data"
SETUP = "block.setup"
VOLTAGES = ("lo_a", "lo_b", "probe_a", "probe_b", "xdut.a0", "xdut.b0", "load", "vdd")
CURRENTS = ("vdd", "vlo_a", "vlo_b")
PLAIN = ("msb_a", "msb_b")
CODE_PINS = tuple(f"code{bit}" for bit in range(BITS))
PATHS = ("a", "b")
LO_SKEW_DEG = 60.0

# Measured cycles, and the LO periods that the resonator gets to settle after the later probe
# first toggles. The envelope time constant is at most 0.75 periods, so 6 periods leave less
# than 0.05 LSB of the start-up transient.
CYCLES = 8
SETTLE = 6
PERIOD_MATCH = 1e-3

# a static pin must sit within this fraction of the supply from a rail
RAIL_BAND = 0.1


def tuner_pins(path):
    return tuple(f"dc{path}{bit}" for bit in range(4)) + tuple(f"df{path}{bit}" for bit in range(7))


def read_data(path, voltages=VOLTAGES, currents=CURRENTS, plain=PLAIN):
    """{name: samples} from a wrdata file, with i(NAME) stored as i_NAME; all finite and time in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the bench did not run or wrote elsewhere")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} has {len(lines)} lines, and a header and a transient run are expected")
    header = [word.lower() for word in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: the header begins with {lines[0][0]}, not time")
    wanted = ({name: f"v({name})" for name in voltages} | {f"i_{name}": f"i({name})" for name in currents}
              | {name: name for name in plain})
    missing = [column for column in wanted.values() if column not in header]
    if missing:
        raise MeasureError(f"{path}: the header has no {missing[0]}")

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

    data = {"time": table[:, 0]} | {name: table[:, header.index(column)] for name, column in wanted.items()}
    if (np.diff(data["time"]) <= 0).any():
        raise MeasureError(f"{path}: time does not rise on every line")
    if "vdd" in data and not (data["vdd"] > 0).all():
        raise MeasureError(f"{path}: v(vdd) is not positive throughout")
    return data


def read_setup(path):
    """{name: value} of the load resistance and the static pins, as the bench prints them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the bench did not run or wrote elsewhere")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(?:v\((\w+)\)\[0\]|(\w+))\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'name = value'")
        name = match[1] or match[2]
        try:
            value = float(match[3])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds {match[3]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        if name in found:
            raise MeasureError(f"{path}: {name} is given twice")
        found[name] = value
    for name in ("rl", *CODE_PINS, *tuner_pins("a"), *tuner_pins("b")):
        if name not in found:
            raise MeasureError(f"{path}: {name} is missing")
    if found["rl"] <= 0:
        raise MeasureError(f"{path}: the load is {found['rl']:g} Ohm")
    return found


def levels(setup, pins, supply):
    """Each pin as 0 or 1, failing on a pin away from both rails."""
    bits = []
    for name in pins:
        value = setup[name] / supply
        if abs(value) > RAIL_BAND and abs(value - 1) > RAIL_BAND:
            raise MeasureError(f"pin {name} sits at {setup[name]:.4g} V, on neither rail")
        bits.append(int(value > 0.5))
    return bits


def settings(setup, supply):
    """The amplitude code and the state of each tuner, decoded from the static pins."""
    code = sum(bit << index for index, bit in enumerate(levels(setup, CODE_PINS, supply)))
    states = {}
    for path in PATHS:
        pins = dict(zip(tuner_pins(path), levels(setup, tuner_pins(path), supply)))
        bits = {name[:2].upper() + name[3:]: value for name, value in pins.items()}
        matching = [state for state in range(STATES) if nmos_code(state).bits() == bits]
        if not matching:
            pattern = "".join(str(pins[name]) for name in tuner_pins(path))
            raise MeasureError(f"tuner {path.upper()}: the pins DC0-3, DF0-6 read {pattern}, which is no state of Table 8.1")
        states[path] = matching[0]
    return code, states


def cycle(signal, name):
    """The LO period, as the median spacing of the rising edges."""
    if len(signal.rises) < 2:
        raise MeasureError(f"v({name}) has {len(signal.rises)} rising edges, and a running LO is expected")
    return float(np.median(np.diff(signal.rises)))


def lo_period(lo_a, lo_b):
    periods = cycle(lo_a, "lo_a"), cycle(lo_b, "lo_b")
    if abs(periods[1] / periods[0] - 1) > PERIOD_MATCH:
        raise MeasureError(f"the LO periods differ, {periods[0] * 1e12:.3f} ps on A and {periods[1] * 1e12:.3f} ps on B")
    return periods[0]


def window(lo_a, period, earliest, end):
    """CYCLES whole periods of LO_A from its first rising edge at or after earliest."""
    rises = lo_a.rises[lo_a.rises >= earliest]
    if len(rises) < CYCLES + 1 or rises[CYCLES] > end:
        have = max(len(rises) - 1, 0)
        raise MeasureError(f"the run holds {have} whole LO cycles after {earliest * 1e9:.3f} ns, "
                           f"and {CYCLES} are measured")
    start, stop = rises[0], rises[CYCLES]
    if abs((stop - start) / (CYCLES * period) - 1) > PERIOD_MATCH:
        raise MeasureError(f"the {CYCLES} LO cycles from {start * 1e9:.3f} ns last {(stop - start) * 1e9:.4f} ns")
    return start, stop


def clip(time, value, start, stop):
    """The samples inside the window, with the window's ends interpolated."""
    inside = (time > start) & (time < stop)
    clipped = np.concatenate(([start], time[inside], [stop]))
    return clipped, np.interp(clipped, time, value)


def harmonic(time, value, order, period, start, stop):
    """Amplitude of one harmonic over the window, integrating the piecewise-linear waveform exactly."""
    time, value = clip(time, value, start, stop)
    omega = 2 * np.pi * order / period
    slope = np.diff(value) / np.diff(time)
    phasor = np.exp(-1j * omega * time)
    integral = np.sum(phasor[1:] * (1j * value[1:] / omega + slope / omega ** 2)
                      - phasor[:-1] * (1j * value[:-1] / omega + slope / omega ** 2))
    return 2 * abs(integral) / (stop - start)


def average(time, value, start, stop):
    time, value = clip(time, value, start, stop)
    return np.trapezoid(value, time) / (stop - start)


def pulses(signal, start, stop, name):
    """Rising and falling edges of the CYCLES pulses that rise in the window."""
    rises = signal.rises[(signal.rises >= start) & (signal.rises < stop)]
    if len(rises) != CYCLES:
        raise MeasureError(f"v({name}) rises {len(rises)} times in the {CYCLES} cycles from {start * 1e9:.3f} ns")
    following = np.searchsorted(signal.falls, rises, side="right")
    if following[-1] >= len(signal.falls):
        raise MeasureError(f"v({name}) does not fall after its rise at {rises[-1] * 1e9:.3f} ns")
    falls = signal.falls[following]
    if (falls[:-1] >= rises[1:]).any():
        raise MeasureError(f"v({name}) has a pulse in the window without its own falling edge")
    return rises, falls


def pair(signals, names, period, start, stop):
    """Duty of both pulses in percent and the phase error of B against A in degrees."""
    duties, phases = [], []
    for name in names:
        rises, falls = pulses(signals[name], start, stop, name)
        duties.append(100 * np.mean(falls - rises) / period)
        phases.append(phase(centres(signals[name]._replace(rises=rises, falls=falls)), period))
    return duties[0], duties[1], wrap(phases[1] - phases[0]) - LO_SKEW_DEG


def output(data, rl, earliest):
    """Fundamental, P_out and HD3 at the load over the window, from v(lo_a) and v(load) alone.

    Also returns the window and the period."""
    time = data["time"]
    lo_a = edges(time, data["lo_a"], data["vdd"], "lo_a")
    period = cycle(lo_a, "lo_a")
    start, stop = window(lo_a, period, earliest, time[-1])
    fundamental = harmonic(time, data["load"], 1, period, start, stop)
    if not fundamental > 0:
        raise MeasureError("the load carries no fundamental")
    third = harmonic(time, data["load"], 3, period, start, stop)
    found = {"fundamental_mv": 1e3 * fundamental,
             "pout_dbm": 10 * math.log10(fundamental ** 2 / (2 * rl) / 1e-3),
             "hd3_dbc": 20 * math.log10(third / fundamental) if third > 0 else -math.inf}
    return found, (start, stop, period)


def figures(data, setup, earliest=None):
    """The printed figures in order. With earliest None the window waits SETTLE periods after
    the later probe's first edge."""
    time, supply = data["time"], data["vdd"]
    signals = {name: edges(time, data[name], supply, name) for name in ("lo_a", "lo_b", "probe_a", "probe_b")}
    period = lo_period(signals["lo_a"], signals["lo_b"])
    if earliest is None:
        first = []
        for name in ("probe_a", "probe_b"):
            found = np.concatenate([signals[name].rises, signals[name].falls])
            if not found.size:
                raise MeasureError(f"v({name}) does not toggle")
            first.append(found.min())
        earliest = max(first) + SETTLE * period
    code, states = settings(setup, supply[0])
    found, (start, stop, period) = output(data, setup["rl"], earliest)

    pout = (found["fundamental_mv"] / 1e3) ** 2 / (2 * setup["rl"])
    supply_current = -data["i_vdd"]
    drawn = average(time, supply * supply_current, start, stop)
    drawn -= sum(average(time, data[name] * data[f"i_v{name}"], start, stop) for name in ("lo_a", "lo_b"))
    duty_a, duty_b, phase_error = pair(signals, ("probe_a", "probe_b"), period, start, stop)
    found |= {
        "efficiency_pct": 100 * pout / drawn,
        "duty_a_pct": duty_a,
        "duty_b_pct": duty_b,
        "phase_error_deg": phase_error,
        "idd_avg_ma": 1e3 * average(time, supply_current, start, stop),
        "idd_peak_ma": 1e3 * clip(time, supply_current, start, stop)[1].max(),
    }

    # the LSB units toggle only when B[0] is set
    if code & 1:
        units = {name: edges(time, data[name], supply, name) for name in ("xdut.a0", "xdut.b0")}
        duty_a, duty_b, phase_error = pair(units, ("xdut.a0", "xdut.b0"), period, start, stop)
        found |= {"unit_duty_a_pct": duty_a, "unit_duty_b_pct": duty_b, "unit_phase_error_deg": phase_error}

    # the MSB units toggle only when B[5] is set
    if code & 1 << (BITS - 1):
        units = {name: edges(time, data[name], supply, name) for name in PLAIN}
        duty_a, duty_b, phase_error = pair(units, PLAIN, period, start, stop)
        found |= {"msb_duty_a_pct": duty_a, "msb_duty_b_pct": duty_b, "msb_phase_error_deg": phase_error}

    lo_phase = phase(centres(signals["lo_b"]), period) - phase(centres(signals["lo_a"]), period)
    found |= {"code": code, "a_state": states["a"], "b_state": states["b"], "rl_ohm": setup["rl"],
              "period_ps": 1e12 * period, "window_start_ns": 1e9 * start, "lo_phase_deg": wrap(lo_phase)}
    return found


def implied_inl(full, half, code=32, top=2 ** BITS - 1):
    """INL in LSB at code of an end-point fit through zero at code 0 and the full-code fundamental."""
    for name, value in (("full-code", full), (f"code-{code}", half)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"the {name} fundamental is {value!r}, not a positive number")
    if not 0 < code < top:
        raise MeasureError(f"code {code} is not between 0 and {top}")
    return top * half / full - code


def measure(folder):
    folder = Path(folder)
    return figures(read_data(folder / DATA), read_setup(folder / SETUP))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alfscpaprims.measure.block",
                                     description="Print the output, supply and probe figures of the block bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")
    return report("block", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
