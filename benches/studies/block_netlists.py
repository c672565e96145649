"""The block bench (benches/block.sp) on several extracted netlists of scpa6, by hand, with its cost."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "block.sp"
KIT = "ihp-sg13g2"

# process, resistor and capacitor sections, temperature and supply of the specification's corners
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "dio_tt", 27, 1.2),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", "dio_ss", 125, 1.08),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", "dio_ff", -40, 1.32),
    "sf": ("mos_sf", "res_typ", "cap_typ", "dio_tt", 27, 1.2),
    "fs": ("mos_fs", "res_typ", "cap_typ", "dio_tt", 27, 1.2),
}
FIGURES = ("fundamental_mv", "duty_a_pct", "duty_b_pct", "phase_error_deg", "unit_phase_error_deg",
           "idd_avg_ma", "idd_peak_ma", "hd3_dbc")
# the deck's tend, tlo + 17 LO periods
SIMULATED_NS = 0.2 + 17 / 2.4
COSTS = ("Transient analysis time", "Transient load time", "Transient factor time", "Accepted timepoints")


class StudyError(Exception):
    pass


def deck(corner, netlist, klu):
    """The bench with the corner's models and the netlist in place of the .lib lines that signoff drops."""
    mos, res, cap, dio, temperature, vdd = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
    text = DECK.read_text()
    # the deck's own .options klu is dropped, so that klu decides
    body = [line for line in text.splitlines()[1:]
            if not line.startswith((".lib ", ".param vdd=", ".options klu"))]
    header = [f"{text.splitlines()[0]} ({corner}, {Path(netlist).name}{', KLU' if klu else ''})",
              f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
              f".lib {models}/cornerCAP.lib {cap}", f".lib {models}/cornerDIO.lib {dio}",
              ".option seed=1", f".temp {temperature}", f".param vdd={vdd}",
              f".include {Path(netlist).resolve()}"]
    if klu:
        header.append(".options klu")
    return "\n".join(header + body) + "\n"


def run(folder, corner, netlist, klu, core=None):
    """One run in its own folder, one ngspice thread; returns (figures, costs)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, netlist, klu))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    command = ["ngspice", "-b", "run.sp"]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "block.data").is_file():
        raise StudyError(f"ngspice ended with {done.returncode} in {folder}, see run.log")

    post = subprocess.run([sys.executable, "-m", "alfscpaprims.measure.block", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if post.returncode != 0:
        raise StudyError(f"measure.block failed in {folder}: {post.stderr.strip()}")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise StudyError(f"measure.block printed no {', '.join(missing)} in {folder}")
    usage = (folder / "block.rusage").read_text()
    costs = {}
    for name in COSTS:
        found = re.findall(rf"^{name} = (\S+)", usage, re.MULTILINE)
        if len(found) != 1:
            raise StudyError(f"{folder}/block.rusage holds {len(found)} lines of '{name}'")
        costs[name] = float(found[0])
    return {name: float(printed[name]) for name in FIGURES}, costs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("netlists", nargs="+", help="NAME=PATH of a flat scpa6 netlist")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--klu", choices=("on", "off", "both"), default="both")
    parser.add_argument("--core", type=int, help="pin ngspice to this core")
    arguments = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("block_netlists: ngspice is not on PATH", file=sys.stderr)
        return 1

    modes = {"on": (True,), "off": (False,), "both": (False, True)}[arguments.klu]
    rows = []
    try:
        for item in arguments.netlists:
            name, _, path = item.partition("=")
            if not path or not Path(path).is_file():
                raise StudyError(f"{item}: give NAME=PATH of an existing netlist")
            for klu in modes:
                label = f"{name}_{arguments.corner}{'_klu' if klu else ''}"
                figures, costs = run(arguments.folder / label, arguments.corner, path, klu, arguments.core)
                rows.append((label, figures, costs))
    except StudyError as error:
        print(f"block_netlists: {error}", file=sys.stderr)
        return 1

    for label, figures, costs in rows:
        text = ", ".join(f"{name}={value:.6g}" for name, value in figures.items())
        transient = costs["Transient analysis time"]
        print(f"{label}: {text}, transient_s={transient:.1f}, s_per_ns={transient / SIMULATED_NS:.2f}, load_s={costs['Transient load time']:.1f}, "
              f"factor_s={costs['Transient factor time']:.1f}, points={costs['Accepted timepoints']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
