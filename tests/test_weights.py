import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alfscpaprims.measure import weights
from alfscpaprims.design import CODED_UNITS, UNIT_L, UNIT_W

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import cap_array_ideal  # noqa: E402

# weights row of the specification
LIMIT = 0.1

# area and perimeter capacitance of the kit's cmim_core card
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04

UNIT_FF = 17.5
FREQUENCY = 1e8


def ideal():
    return {name: UNIT_FF * 2 ** int(name[1]) for name in weights.bit_names()}


def planted(bits, name, error):
    """Set one bit so that it reads error LSB of its half while the rest of the half is ideal."""
    bit = int(name[1])
    others = CODED_UNITS - 2 ** bit
    bits[name] = UNIT_FF * (2 ** bit + error) * others / (others - error)
    return bits


def data(bits, top_ff=None, frequency=FREQUENCY):
    """A file as the bench's wrdata writes it, from capacitances in fF."""
    scale = 2 * math.pi * frequency * 1e-15
    top_ff = sum(bits.values()) if top_ff is None else top_ff
    header, row = ["frequency"], [f"{frequency:.8e}"]
    for source, capacitance in [*((f"v{name}", value) for name, value in bits.items()), ("vtop", -top_ff)]:
        header += [f"i({source})"] * 2
        row += ["0.00000000e+00", f"{capacitance * scale:.8e}"]
    return " " + "  ".join(header) + "\n " + "  ".join(row) + "\n"


def run_main(capsys, folder):
    code = weights.main([str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# computation

def test_ideal_weights_read_zero():
    found = weights.figures(ideal(), 2 * CODED_UNITS * UNIT_FF)
    assert found["error_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["unit_ff"] == pytest.approx(UNIT_FF)
    assert found["top_ff"] == pytest.approx(2 * CODED_UNITS * UNIT_FF)


@pytest.mark.parametrize("half", ["a", "b"])
def test_msb_short_by_one_unit(half):
    bits = ideal()
    bits[f"{half}5"] = 31 * UNIT_FF
    found = weights.figures(bits, sum(bits.values()))
    assert found["error_lsb"] == pytest.approx(0.5)
    assert found[f"{half}5_error_lsb"] == pytest.approx(-0.5)

    # 16 units over an LSB of 62/63 units
    assert found[f"{half}4_error_lsb"] == pytest.approx(16 / 62)


@pytest.mark.parametrize("error_a, error_b, worst", [
    (0.3, 0.2, 0.3),
    (0.2, 0.3, 0.3),
    (-0.3, 0.2, 0.3),
    (0.2, -0.3, 0.3),
])
def test_worst_of_both_halves(error_a, error_b, worst):
    bits = planted(planted(ideal(), "a2", error_a), "b3", error_b)
    found = weights.figures(bits, sum(bits.values()))
    assert found["a2_error_lsb"] == pytest.approx(error_a)
    assert found["b3_error_lsb"] == pytest.approx(error_b)
    assert found["error_lsb"] == pytest.approx(worst)


@pytest.mark.parametrize("error, fails", [(0.101, True), (0.099, False), (-0.101, True), (-0.099, False)])
def test_either_side_of_the_limit(error, fails):
    found = weights.figures(planted(ideal(), "a5", error), 1.0)
    assert found["error_lsb"] == pytest.approx(abs(error))
    assert (found["error_lsb"] > LIMIT) == fails


def test_capacitance_corner_reads_no_error():
    bits = {name: 1.1 * value for name, value in planted(ideal(), "b1", 0.05).items()}
    found = weights.figures(bits, sum(bits.values()))
    assert found["error_lsb"] == pytest.approx(0.05)
    assert found["unit_ff"] == pytest.approx(1.1 * UNIT_FF, rel=1e-3)


# reading the bench's file

def test_file_round_trip(tmp_path, capsys):
    bits = planted(ideal(), "b0", -0.07)
    (tmp_path / weights.DATA).write_text(data(bits, top_ff=2300.0))
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    found = printed(out)
    assert found["error_lsb"] == pytest.approx(0.07, rel=1e-4)
    assert found["b0_error_lsb"] == pytest.approx(-0.07, rel=1e-4)
    assert found["top_ff"] == pytest.approx(2300.0, rel=1e-5)
    assert found["a5_ff"] == pytest.approx(32 * UNIT_FF, rel=1e-5)
    assert set(found) >= {"error_lsb", "unit_ff", "top_ff", "a5_error_lsb", "b5_error_lsb"}


def test_ngspice_branch_names_are_read(tmp_path):
    text = data(ideal()).replace("i(v", "v").replace(")", "#branch")
    (tmp_path / weights.DATA).write_text(text)
    assert weights.measure(tmp_path)["error_lsb"] == pytest.approx(0, abs=1e-6)


def _drop_bit(text):
    header, row = [line.split() for line in text.splitlines()]
    keep = [index for index, name in enumerate(header) if name != "i(va3)"]
    return "\n".join(" ".join(words[index] for index in keep) for words in (header, row)) + "\n"


def _negative_bit(text):
    header, row = [line.split() for line in text.splitlines()]
    index = header.index("i(vb2)") + 1
    row[index] = "-" + row[index]
    return " ".join(header) + "\n" + " ".join(row) + "\n"


def _nan(text):
    header, row = [line.split() for line in text.splitlines()]
    row[header.index("i(va4)") + 1] = "nan"
    return " ".join(header) + "\n" + " ".join(row) + "\n"


@pytest.mark.parametrize("spoil, says", [
    (None, "missing"),
    (lambda text: "Error: no such vector\n", "lines"),
    (lambda text: text.splitlines()[0] + "\n", "lines"),
    (lambda text: text.rsplit(" ", 3)[0] + "\n", "columns"),
    (lambda text: text.replace("1.00000000e+08", "1.0e+08x"), "not all numbers"),
    (_drop_bit, "no current for a3"),
    (_negative_bit, "b2 has"),
    (_nan, "not finite"),
])
def test_bad_input_fails(tmp_path, capsys, spoil, says):
    if spoil:
        (tmp_path / weights.DATA).write_text(spoil(data(ideal())))
    code, out, err = run_main(capsys, tmp_path)
    assert code != 0
    assert out == ""
    assert says in err


def test_command_reads_signoff_dir(tmp_path):
    (tmp_path / weights.DATA).write_text(data(ideal()))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "alfscpaprims.measure.weights"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["error_lsb"] == pytest.approx(0, abs=1e-6)

    (tmp_path / weights.DATA).write_text("garbage\n")
    done = subprocess.run([sys.executable, "-m", "alfscpaprims.measure.weights"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


# the deck

def test_deck_ties_each_port_to_its_bit():
    text = (ROOT / "benches" / "weights.sp").read_text().replace("\n+", " ")
    words = re.search(r"(?m)^Xdut (.*)$", text)[1].split()
    assert words[-1] == "cap_array"
    nodes = words[:-1]
    expected = [re.sub(r"\[\d+\]$", "", port).lower() for port in cap_array_ideal.ports()]
    assert nodes == expected
    assert len(nodes) == 2 + 2 * (CODED_UNITS + 1)


def simulate(tmp_path, netlist):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path / "run"
    done = subprocess.run([sys.executable, "-m", "alfscpaprims.measure.weights", "--netlist", str(netlist), str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return printed(done.stdout)


def test_ideal_array_in_ngspice(tmp_path):
    found = simulate(tmp_path, cap_array_ideal.write(tmp_path / "ideal.spice"))
    hand = AREA_FF_PER_UM2 * UNIT_W * UNIT_L + PERIMETER_FF_PER_UM * 2 * (UNIT_W + UNIT_L)
    assert hand == pytest.approx(43.790, abs=0.001)
    assert found["unit_ff"] == pytest.approx(hand, rel=0.005)
    assert found["error_lsb"] < 0.001
    assert found["top_ff"] == pytest.approx(2 * CODED_UNITS * hand, rel=0.005)


def test_short_msb_in_ngspice(tmp_path):
    found = simulate(tmp_path, cap_array_ideal.write(tmp_path / "short.spice", ["A5[0]"]))
    assert found["error_lsb"] == pytest.approx(0.5, abs=0.01)
    assert found["a5_error_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert found["b5_error_lsb"] == pytest.approx(0, abs=0.001)


def test_failed_simulation_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(cap_array_ideal.netlist().replace("cap_cmim", "no_such_cell", 1))
    done = subprocess.run([sys.executable, "-m", "alfscpaprims.measure.weights", "--netlist", str(broken), str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_lsb" not in done.stdout
