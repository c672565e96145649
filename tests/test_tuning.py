import re
from pathlib import Path

import pytest

from alfscpaprims import tuning
from alfscpaprims.tuner import equal_step_sizes


def test_equal_step_sizes_give_equal_steps():
    assert tuning.step_ratios(equal_step_sizes(5, 1, 6)) == pytest.approx([1.0] * 5)


@pytest.mark.parametrize("baseline, count, expected", [(5, 5, 1.71), (11, 8, 1.85)])
def test_doubling_one_device_stays_under_two(baseline, count, expected):
    # doubling device i scales its own step by 2 (n_i + S_i) / (n_i + 2 S_i)
    sizes = equal_step_sizes(baseline, 1, count)
    doubled = list(sizes)
    doubled[1] *= 2
    assert tuning.steps(doubled)[0] / tuning.steps(sizes)[0] == pytest.approx(expected, abs=0.01)
    assert tuning.step_ratios(doubled)[0] < 2


def test_step_by_hand():
    # baseline 4, devices 1 and 2: 1/4 - 1/5 and 1/5 - 1/7
    assert tuning.steps([4, 1, 2]) == pytest.approx([0.05, 2 / 35])


@pytest.mark.parametrize("ratio", [2.5, 3.0])
def test_missized_reaches_the_ratio(ratio):
    sizes = tuning.fine_sizes()
    size = tuning.missized(sizes, 1, ratio)
    faulted = list(sizes)
    faulted[1] = size
    assert tuning.step_ratios(faulted)[0] == pytest.approx(ratio, rel=1e-6)
    assert size > sizes[1]


def test_fault_of_the_design_table():
    # the fault patch draws the first fine device (MSF1) at a multiple of its width
    patch = (Path(__file__).resolve().parent / "faults" / "tuner_step_missized.patch").read_text()
    found = re.findall(r'resized\("MSF(\d)", (\d+(?:\.\d+)?) \* sizes\.msf\d\.total_width\)', patch)
    assert len(found) == 1
    index, factor = int(found[0][0]), float(found[0][1])
    sizes = tuning.fine_sizes()
    faulted = list(sizes)
    faulted[index] = factor * sizes[index]
    assert tuning.step_ratios(faulted)[index - 1] == pytest.approx(2.97, abs=0.01)
    assert tuning.step_ratios(faulted)[index - 1] >= 2.5


@pytest.mark.parametrize("sizes", [[5], [], [5, 0], [5, -1], [5, float("nan")], [5, "1"], [5, True]])
def test_bad_sizes(sizes):
    with pytest.raises(ValueError):
        tuning.steps(sizes)


@pytest.mark.parametrize("index", [0, 8, -1])
def test_bad_index(index):
    with pytest.raises(ValueError):
        tuning.missized(tuning.fine_sizes(), index, 3.0)


def test_ratio_already_met():
    with pytest.raises(ValueError):
        tuning.missized(tuning.fine_sizes(), 1, 0.5)
