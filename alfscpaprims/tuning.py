"""Step model of a current-starved stage (eq. 3.15 of the thesis), used to size the
deliberate tuner_step_missized fault."""

import math

from alfscpaprims import design


def _sizes(sizes):
    sizes = list(sizes)
    if len(sizes) < 2:
        raise ValueError("a stage needs a baseline and at least one controlled device")
    for size in sizes:
        if isinstance(size, bool) or not isinstance(size, (int, float)) or not math.isfinite(size) or size <= 0:
            raise ValueError(f"device size {size!r} is not a positive number")
    return sizes


def steps(sizes):
    """Delay step of each controlled device, in units of R' C_L ln 2: 1/n_i - 1/(n_i + S_i)."""
    sizes = _sizes(sizes)
    total = sizes[0]
    found = []
    for size in sizes[1:]:
        found.append(1 / total - 1 / (total + size))
        total += size
    return found


def step_ratios(sizes):
    """Each step over the mean step of the stage."""
    found = steps(sizes)
    mean = sum(found) / len(found)
    return [step / mean for step in found]


def missized(sizes, index, ratio):
    """The size of device index (1 = first controlled device) that makes its step the given
    multiple of the stage's mean step, all other sizes kept; found by bisection, since the
    ratio grows with the size."""
    sizes = _sizes(sizes)
    if not 1 <= index < len(sizes):
        raise ValueError(f"device {index} is not a controlled device of a stage of {len(sizes)}")
    if ratio <= step_ratios(sizes)[index - 1]:
        raise ValueError(f"device {index} already gives {step_ratios(sizes)[index - 1]:.3f} mean steps")

    def ratio_at(size):
        trial = list(sizes)
        trial[index] = size
        return step_ratios(trial)[index - 1]

    low, high = sizes[index], sizes[index]
    while ratio_at(high) < ratio:
        high *= 2
        if high > 1e6 * sizes[index]:
            raise ValueError(f"no size of device {index} reaches {ratio} mean steps")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio_at(middle) < ratio else (low, middle)
    return high


def fine_sizes():
    """The fine stage of the design table, by eq. 3.16."""
    from alfscpaprims.tuner import equal_step_sizes
    return equal_step_sizes(*design.TUNER_FINE_S, 8)
