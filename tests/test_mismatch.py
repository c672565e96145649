"""The kit's mismatch corner varies cap_cmim units, with and without mm_ok on the line."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"

DECK = """unit capacitors under mismatch
.lib {models} {section}
.options seed={seed}
X1 t1 0 cap_cmim w=3.37e-6 l=3.37e-6 {extra}
X2 t2 0 cap_cmim w=3.37e-6 l=3.37e-6 {extra}
V1 t1 0 dc 0 ac 1
V2 t2 0 dc 0 ac 1
.ac lin 1 100meg 100meg
.control
run
print abs(i(v1))/(2*pi*100e6) abs(i(v2))/(2*pi*100e6)
.endc
.end
"""


def unit_capacitances(tmp_path, section, seed, extra):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / f"{section}_{seed}_{len(extra)}"
    folder.mkdir()
    (folder / "deck.sp").write_text(DECK.format(models=MODELS, section=section, seed=seed, extra=extra))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"=\s*([0-9.eE+-]+)", result.stdout)
    assert len(values) >= 2, result.stdout
    return [float(value) * 1e15 for value in values[-2:]]


@pytest.mark.parametrize("extra", ["mm_ok=1", ""])
def test_two_seeds_give_different_units(tmp_path, extra):
    first = unit_capacitances(tmp_path, "cap_typ_mismatch", 1, extra)
    second = unit_capacitances(tmp_path, "cap_typ_mismatch", 2, extra)
    again = unit_capacitances(tmp_path, "cap_typ_mismatch", 1, extra + " ")
    assert first == again
    assert first != second
    assert first[0] != first[1]
    for value in first + second:
        assert abs(value / 17.575 - 1) < 0.02


def test_typical_corner_has_no_mismatch(tmp_path):
    values = unit_capacitances(tmp_path, "cap_typ", 1, "mm_ok=1")
    assert values[0] == values[1]
    assert abs(values[0] / 17.575 - 1) < 0.001
