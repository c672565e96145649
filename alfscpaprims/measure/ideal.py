"""Figures of the ideal-switch array bench, read from what ngspice prints."""

import argparse
import math
import re
import sys
from pathlib import Path

from alfscpaprims.measure import MeasureError, report, run_ngspice

DECK = Path(__file__).resolve().parents[2] / "benches" / "ideal_array.sp"
LOG = "run.log"

CODES = (63, 32, 16)
RUNS = ("ideal", "inductor", "slice")
SETTINGS = ("f0_hz", "vdd_v", "rl_ohm", "c_array_f", "l_h", "r_ind_ohm", "r_n_ohm", "r_p_ohm", "cycles")
POWERS = ("pout_w", "load_w", "inductor_w", "supply_w", "switch_w", "pae")
LINE = re.compile(r"^\s*((?:bench|ideal|inductor|slice)\.\S+)\s*=\s*(.*?)\s*$")


def expected():
    names = [f"bench.{name}" for name in SETTINGS]
    for code in CODES:
        for run in RUNS:
            names += [f"{run}.{code}.{name}" for name in POWERS]
            if run != "slice":
                names.append(f"{run}.{code}.c_in_f")
    return names


def read(text):
    """{name: value} of every figure that the bench prints, all of them present and finite."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} is '{value}', not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is {value}")
    missing = [name for name in expected() if name not in found]
    if missing:
        raise MeasureError(f"the bench printed no {', '.join(missing[:4])}"
                           + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def figures(found):
    """The printed figures with each code's switch resistance in series with the array.

    The inductor and slice runs differ only in the switches, so the ratio of their load
    currents gives R_sw = (R_L + R_ind)(I_inductor / I_slice - 1).
    """
    result = dict(found)
    series = found["bench.rl_ohm"] + found["bench.r_ind_ohm"]
    for code in CODES:
        near, slice_ = found[f"inductor.{code}.pout_w"], found[f"slice.{code}.pout_w"]
        if not near > 0 or not slice_ > 0:
            raise MeasureError(f"code {code} delivers no power ({near:g} W and {slice_:g} W)")
        result[f"slice.{code}.r_sw_ohm"] = series * (math.sqrt(near / slice_) - 1)
    return result


def simulate(folder, deck=DECK, maxstep=None):
    """Run the bench in folder and return what ngspice printed."""
    folder, deck = Path(folder), Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    text = deck.read_text()
    if maxstep is not None:
        text, count = re.subn(r"(?m)^(\.param .*\bmaxstep=)\S+", rf"\g<1>{maxstep}", text)
        if count != 1:
            raise MeasureError(f"{deck} sets maxstep {count} times, and once is expected")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG).unlink(missing_ok=True)
    (folder / deck.name).write_text(text)

    # -n keeps any start-up file out, because the deck needs no kit
    return run_ngspice(folder, deck.name, options=["-n"], log=LOG)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alfscpaprims.measure.ideal",
                                     description="Run the ideal-switch array bench and print its figures.")
    parser.add_argument("folder", help="the run folder")
    arguments = parser.parse_args(argv)
    return report("ideal", lambda: figures(read(simulate(arguments.folder))))


if __name__ == "__main__":
    sys.exit(main())
