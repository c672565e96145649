"""The block bench at codes 63 and 32: skew of the coded units, probes, fundamental, supply
current, and the INL at code 32 that the two fundamentals imply (end-point fit through zero).

Runs `signoff sim signoff/scpa6.toml block` on the netlist that signoff simulates, one run per
corner and code, and reads the report lines it prints."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from alfscpaprims.measure import MeasureError  # noqa: E402
from alfscpaprims.measure.block import implied_inl  # noqa: E402

CODES = (63, 32)
SHOWN = ("a_state", "b_state", "fundamental_mv", "msb_phase_error_deg", "unit_phase_error_deg", "duty_a_pct", "duty_b_pct",
         "phase_error_deg", "idd_avg_ma", "efficiency_pct")


def report_line(text, corner):
    lines = [line for line in text.splitlines() if re.match(rf"block {corner}( \w+=[0-9.]+)*: ", line)]
    if len(lines) != 1:
        raise MeasureError(f"signoff printed {len(lines)} report lines of the block bench at {corner}, not one")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.e]+)", lines[0])}


def run(corner, code, folder, reuse=False, states=None):
    out = folder / f"{corner}_code{code}"
    earlier = folder / f"{corner}_code{code}.txt"
    if reuse and earlier.is_file():
        return report_line(earlier.read_text(), corner)
    command = ["signoff", "sim", "signoff/scpa6.toml", "block", "--corner", corner, "--samples", "0",
               "--at", f"code={code}", "--out", str(out)]
    if states:
        command += ["--at", f"state_a={states[0]}", "--at", f"state_b={states[1]}"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{corner}_code{code}.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"signoff sim at {corner}, code {code} ended with {done.returncode}")
    found = report_line(done.stdout, corner)
    if found.get("code") != code:
        raise MeasureError(f"the run at {corner} read code {found.get('code')}, not {code}")
    if states and (found.get("a_state"), found.get("b_state")) != tuple(states):
        raise MeasureError(f"the run at {corner} read states {found.get('a_state')} and {found.get('b_state')}, "
                           f"not {states[0]} and {states[1]}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder for the runs and their output")
    parser.add_argument("--corner", default="tt,ss_hot,ff_cold")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--states", default="",
                        help="tuner states per corner, as tt=19/18,ss_hot=30/30 (default: the deck's)")
    parser.add_argument("--reuse", action="store_true", help="read the output of earlier runs in the folder where there is one")
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    corners = arguments.corner.split(",")
    states = {}
    for item in filter(None, arguments.states.split(",")):
        corner, pair = item.split("=")
        states[corner] = tuple(int(state) for state in pair.split("/"))
    jobs = [(corner, code) for corner in corners for code in CODES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(
            lambda job: run(*job, arguments.folder.resolve(), arguments.reuse, states.get(job[0])), jobs)))
    for corner in corners:
        for code in CODES:
            found = results[corner, code]
            print(f"{corner} code {code}: " + " ".join(f"{name} = {found[name]:.3f}" for name in SHOWN if name in found))
        inl = implied_inl(results[corner, 63]["fundamental_mv"], results[corner, 32]["fundamental_mv"])
        print(f"{corner}: inl_code32_lsb = {inl:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"block_codes: {error}")
