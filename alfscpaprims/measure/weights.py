"""Bit weights of cap_array from the currents that the weights bench writes."""

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from alfscpaprims.measure import MeasureError, report, run_ngspice
from alfscpaprims.design import BITS, CODED_UNITS

DATA = "weights.data"
HALVES = ("a", "b")
KIT = "ihp-sg13g2"
DECK = Path(__file__).resolve().parents[2] / "benches" / "weights.sp"


def bit_names():
    return [f"{half}{bit}" for half in HALVES for bit in range(BITS)]


def _source(vector):
    """i(va0) or va0#branch, as ngspice may name a source's current, to va0."""
    match = re.fullmatch(r"i\((\w+)\)|(\w+)#branch", vector.lower())
    if not match:
        raise MeasureError(f"{vector} is not the current of a source")
    return match[1] or match[2]


def read_currents(path):
    """The frequency of the one AC point in a wrdata file, and {source: complex current}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the bench did not run or wrote elsewhere")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != 2:
        raise MeasureError(f"{path} has {len(rows)} lines, and a header and one AC point are expected")
    header, numbers = rows
    if header[0].lower() != "frequency" or len(header) % 2 == 0:
        raise MeasureError(f"{path}: the header is not frequency followed by pairs of real and imaginary columns")
    if len(numbers) != len(header):
        raise MeasureError(f"{path}: the header has {len(header)} columns and the data {len(numbers)}")
    try:
        values = [float(word) for word in numbers]
    except ValueError:
        raise MeasureError(f"{path}: the data line is not all numbers") from None
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}: the data line holds a value that is not finite")
    frequency = values[0]
    if frequency <= 0:
        raise MeasureError(f"{path}: the frequency is {frequency:g} Hz")
    currents = {}
    for column in range(1, len(header), 2):
        if header[column] != header[column + 1]:
            raise MeasureError(f"{path}: the columns {header[column]} and {header[column + 1]} are not one complex vector")
        currents[_source(header[column])] = complex(values[column], values[column + 1])
    return frequency, currents


def capacitances(frequency, currents):
    """Each bit's capacitance to TOP and the total on TOP, in fF."""
    missing = [name for name in ["top", *bit_names()] if f"v{name}" not in currents]
    if missing:
        raise MeasureError(f"no current for {', '.join(missing)}")
    scale = 1e15 / (2 * math.pi * frequency)
    bits = {name: currents[f"v{name}"].imag * scale for name in bit_names()}

    # the source drives TOP, so its current flows out of the plus node
    top = -currents["vtop"].imag * scale
    for name, value in [*bits.items(), ("top", top)]:
        if not value > 0:
            raise MeasureError(f"{name} has {value:.4g} fF to TOP")
    return bits, top


def figures(bits, top_ff):
    """The printed figures in order. error_lsb is the one that the specification bounds."""

    # Each half's LSB is its own coded total over 63, so a global capacitance corner
    # such as cap_wcs scales every bit alike and reads as no error.
    errors = {}
    for half in HALVES:
        lsb = sum(bits[f"{half}{bit}"] for bit in range(BITS)) / CODED_UNITS
        for bit in range(BITS):
            errors[f"{half}{bit}"] = bits[f"{half}{bit}"] / lsb - 2 ** bit
    found = {
        "error_lsb": max(abs(value) for value in errors.values()),
        "unit_ff": sum(bits.values()) / (len(HALVES) * CODED_UNITS),
        "top_ff": top_ff,
    }
    found.update((f"{name}_error_lsb", value) for name, value in errors.items())
    found.update((f"{name}_ff", value) for name, value in bits.items())
    return found


def measure(folder):
    frequency, currents = read_currents(Path(folder) / DATA)
    return figures(*capacitances(frequency, currents))


def simulate(netlist, folder, deck=DECK):
    """Run the bench by hand on one netlist of cap_array, with the kit's typical capacitors."""
    netlist, folder, deck = Path(netlist), Path(folder), Path(deck)
    for path in (netlist, deck):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"], KIT, "libs.tech/ngspice/.spiceinit")
    if not spiceinit.is_file():
        raise MeasureError(f"{spiceinit} is missing")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    shutil.copyfile(netlist, folder / "netlist.spice")
    title, _, body = deck.read_text().partition("\n")
    (folder / "weights.sp").write_text(f"{title}\n.include netlist.spice\n{body}")

    # the kit's start-up file finds the models through PDK_ROOT and PDK
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    run_ngspice(folder, "weights.sp", environment={**os.environ, "PDK": KIT})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alfscpaprims.measure.weights",
                                     description="Print the bit weights of cap_array from the weights bench.")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--netlist", help="first run the bench in the folder on this netlist of cap_array")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")

    def compute():
        if arguments.netlist:
            simulate(arguments.netlist, folder)
        return measure(folder)

    return report("weights", compute)


if __name__ == "__main__":
    sys.exit(main())
