"""Tuner state k = 8c + f to the thermometer codes of both tuner kinds (Table 8.1 of the thesis)."""

from dataclasses import dataclass

STATES = 40
COARSE_BITS = 4
FINE_BITS = 7


@dataclass(frozen=True)
class TunerCode:
    """Bit strings as the thesis prints them, most significant bit first (DC3 .. DC0, DF6 .. DF0)."""

    coarse: str
    fine: str

    @property
    def compound(self):
        return self.coarse + self.fine

    def bits(self):
        """{"DC0": 0 or 1, ..., "DF6": 0 or 1}, the cell's pin values."""
        values = {f"DC{index}": int(bit) for index, bit in enumerate(reversed(self.coarse))}
        values.update((f"DF{index}", int(bit)) for index, bit in enumerate(reversed(self.fine)))
        return values


def _thermometer(count, width):
    return "0" * (width - count) + "1" * count


def _inverted(text):
    return text.translate(str.maketrans("01", "10"))


def split(state):
    """(coarse devices on, fine devices on) of a state."""
    if isinstance(state, bool) or not isinstance(state, int):
        raise ValueError(f"tuner state {state!r} is not an integer")
    if not 0 <= state < STATES:
        raise ValueError(f"tuner state {state} is outside 0 to {STATES - 1}")
    return divmod(state, FINE_BITS + 1)


def nmos_code(state):
    """A device of the NMOS-based tuner is on when its bit is high."""
    coarse, fine = split(state)
    return TunerCode(_thermometer(coarse, COARSE_BITS), _thermometer(fine, FINE_BITS))


def pmos_code(state):
    """A device of the PMOS-based tuner is on when its bit is low."""
    code = nmos_code(state)
    return TunerCode(_inverted(code.coarse), _inverted(code.fine))
