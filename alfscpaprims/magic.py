"""Magic's capacitance extraction of a flat cell, with each device's fingers merged into one instance."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .kpex import ExtractionError, convert, prepare, read_spice, run_logged, write_spice

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def script(layout, cell, work, raw):
    """Magic commands that extract the flat cell with coupling capacitance and no resistance."""
    return "\n".join([
        "crashbackups stop",
        "drc off",
        f"gds read {layout}",
        f"load {cell}",
        "select top cell",
        f"extract path {work}",
        "extract do capacitance",
        "extract do coupling",
        "extract no resistance",
        "extract all",
        # every coupling capacitor, however small, as in signoff's own extraction for simulation
        "ext2spice cthresh 0",
        "ext2spice subcircuits top on",
        "ext2spice format ngspice",
        f"ext2spice -p {work} -o {raw}",
        "quit -noprompt",
    ]) + "\n"


def magic_version(magic):
    result = subprocess.run([magic, "--version"], capture_output=True, text=True)
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise ExtractionError(f"{magic} --version: {(result.stdout + result.stderr).strip()}")
    return version


def extract(cell, gds, schematic_path, output, work, magic="magic", magicrc=MAGICRC):
    found = shutil.which(str(magic))
    if not found:
        raise ExtractionError(f"Magic not found: {magic}")
    if not Path(magicrc).is_file():
        raise ExtractionError(f"{magicrc}: no Magic setup of the kit")
    schematic, work, labelled = prepare(cell, gds, schematic_path, work)

    raw = work / f"{cell}_magic.spice"
    commands = work / "extract.tcl"
    commands.write_text(script(labelled, cell, work, raw))
    run_logged([found, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(commands)],
               work / "magic.log", "Magic", cell, raw, cwd=work)

    netlist = convert(read_spice(raw), schematic, tool="magic")
    write_spice(netlist, output, [
        f"{cell}, extracted by Magic {magic_version(found)} (flat, capacitance only)",
        f"written by alfscpaprims.magic from {gds}, fingers merged with m"])
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfscpaprims.magic",
                                     description="Magic's capacitance extraction with merged fingers.")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--work", required=True, help="folder for Magic's run")
    parser.add_argument("--magic", default="magic", help="the magic command")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        netlist = extract(arguments.cell, arguments.gds, arguments.schematic, arguments.output,
                          arguments.work, arguments.magic)
    except ExtractionError as error:
        print(f"magic: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"magic: {arguments.output}: {len(netlist.transistors)} transistors, "
          f"{len(netlist.mims)} MIM capacitors, {len(netlist.capacitors)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
