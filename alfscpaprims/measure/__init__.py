"""Post-scripts that turn what the benches write into figures."""

import re
import shutil
import subprocess
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def run_ngspice(folder, deck, options=(), environment=None, log="run.log"):
    """Run ngspice in batch on a deck in folder, keep its output in log and return it.

    ngspice can exit 0 after an error line, so the output is read as well."""
    if not shutil.which("ngspice"):
        raise MeasureError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", *options, deck], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    path = Path(folder) / log
    path.write_text(done.stdout)
    trouble = [line.strip() for line in done.stdout.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed ({trouble[0] if trouble else f'exit code {done.returncode}'}), see {path}")
    return done.stdout


def report(tool, compute):
    """Print the figures that compute() returns as name = value; exit status 1 on a MeasureError."""
    try:
        found = compute()
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
