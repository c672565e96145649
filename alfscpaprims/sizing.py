"""SCPA6 array sizing from the thesis equations, with the series losses and the gate drive."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass, replace

from alfscpaprims import design

UNITS = 2 ** design.BITS - 1          # N, units of one half
SLICES = 2 * (UNITS + 1)              # both halves with their probes
PROBES = 2

# slice devices at tt, 1.2 V, L = 0.13 um
RON_N = 733.0                         # Ohm um, sg13_lv_nmos
RON_P = 1980.0                        # Ohm um, sg13_lv_pmos
Q_SWITCH = 2.56e-15                   # F per um of toggled gate per volt, slice bench at tt

TREE_FACTOR = 1.0                     # LO trees and tuners over the slices' LO-input width
TARGET_DBM = 13.0                     # stretch row pout

SEARCH_LOADS = (4.0, 5.0, 6.0, 8.0, 10.0)
SEARCH_WIDTHS = (3.0, 4.0, 5.0, 6.0, 8.0)
SEARCH_RATIOS = (2.0, 2.4, 2.7)


class SizingError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} is {value:g}, and it must be positive and finite")
    return value


def _not_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise SizingError(f"{name} is {value:g}, and it must be zero or positive and finite")
    return value


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SizingError(f"{name} is {value!r}, not a finite number")
    return float(value)


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise SizingError(f"code {code!r} is not an integer")
    if not 0 <= code <= UNITS:
        raise SizingError(f"code {code} is outside 0..{UNITS}")
    return int(code)


def dbm(watts):
    return 10 * math.log10(_positive("power", watts) / 1e-3)


# resonator

def array_capacitance(load_ohm, loaded_q, frequency):
    """C_array that resonates with L = Q_L R_L / w."""
    omega = 2 * math.pi * _positive("frequency", frequency)
    return 1 / (omega * _positive("loaded Q", loaded_q) * _positive("R_L", load_ohm))


def inductance(c_array, frequency):
    """Eq. 2.4."""
    omega = 2 * math.pi * _positive("frequency", frequency)
    return 1 / (omega ** 2 * _positive("C_array", c_array))


def inductor_resistance(inductance_h, inductor_q, frequency):
    omega = 2 * math.pi * _positive("frequency", frequency)
    return omega * _positive("L", inductance_h) / _positive("inductor Q", inductor_q)


# ideal array, section 2.4 of "A High Efficiency Switched-Capacitor Power Amplifier with
# Real-Time Calibration for Harmonic Suppression"

def top_voltage(code, v_a, v_b):
    """Eq. 2.12, with 2N units on TOP."""
    return _code(code) / (2 * UNITS) * (_finite("v_A", v_a) + _finite("v_B", v_b))


def ideal_output_power(code, load_ohm, vdd):
    return (2 / math.pi ** 2 * (_code(code) / UNITS) ** 2 * _positive("VDD", vdd) ** 2
            / _positive("R_L", load_ohm) * math.cos(math.pi / 6) ** 2)


def input_capacitance(code, c_array):
    """Eq. 2.24."""
    code = _code(code)
    return (2 * UNITS - code) * code / UNITS ** 2 * _positive("C_array", c_array) / 2


def ideal_pae(code, load_ohm, c_array, frequency):
    """Eq. 2.25. Code 0 delivers nothing, so its PAE is 0."""
    code = _code(code)
    load_ohm = _positive("R_L", load_ohm)
    c_array = _positive("C_array", c_array)
    frequency = _positive("frequency", frequency)
    if code == 0:
        return 0.0
    return 1 / (1 + (2 * UNITS - code) * math.pi ** 2 * load_ohm * c_array * frequency / (3 * code))


# series losses

def fundamental(code, vdd):
    """Amplitude of the fundamental that the array drives into the series path."""
    return 2 / math.pi * _positive("VDD", vdd) * math.cos(math.pi / 6) * _code(code) / UNITS


def switch_resistance(code, r_n, r_p):
    """Switch resistance in series with the array, from the per-unit pull-down and pull-up.

    An active unit carries the series current through R_n for half a cycle and through
    R_p for the other half. An idle unit sits on its pull-down, so it carries its share
    through R_n all the time. We first took (R_n + R_p) / 2 / 2N at every code, and the
    ideal-switch bench read 3% and 4% below that at codes 32 and 16, as this model predicts.
    """
    code = _code(code)
    r_n = _positive("R_n", r_n)
    r_p = _positive("R_p", r_p)
    idle = 2 * UNITS - 2 * code
    return (2 * code * (r_n + r_p) / 2 + idle * r_n) / (2 * UNITS) ** 2


def output_power(code, load_ohm, r_ind, r_sw, vdd):
    series = _positive("R_L", load_ohm) + _not_negative("R_ind", r_ind) + _not_negative("R_sw", r_sw)
    return fundamental(code, vdd) ** 2 * load_ohm / (2 * series ** 2)


def series_power(code, load_ohm, r_ind, r_sw, vdd):
    """Supply power into the series path of R_L, R_ind and R_sw."""
    series = _positive("R_L", load_ohm) + _not_negative("R_ind", r_ind) + _not_negative("R_sw", r_sw)
    return fundamental(code, vdd) ** 2 / (2 * series)


# gate drive

def switched_width(code, inv_n_w, inv_p_w, nand_n_w, nand_p_w, tree_factor=TREE_FACTOR, taper_w=0.0):
    """Gate width in um that the LO switches every cycle.

    Each active slice switches its output inverter, the taper_w of inverters ahead of it and
    the NAND's two LO-input devices, and an idle slice only the latter. The two probes are
    always enabled, so they are active at every code. The trees and tuners are tree_factor
    times the LO-input width of all slices.
    """
    code = _code(code)
    inverter = (_positive("inverter Wn", inv_n_w) + _positive("inverter Wp", inv_p_w)
                + _not_negative("taper width", taper_w))
    lo_input = _positive("NAND Wn", nand_n_w) + _positive("NAND Wp", nand_p_w)
    tree_factor = _not_negative("tree factor", tree_factor)
    active = 2 * code + PROBES
    idle = SLICES - active
    return active * (inverter + lo_input) + idle * lo_input + tree_factor * SLICES * lo_input


def gate_power(width_um, q_switch, vdd, frequency):
    return (_not_negative("switched width", width_um) * _positive("q_sw", q_switch)
            * _positive("VDD", vdd) ** 2 * _positive("frequency", frequency))


# design point

@dataclass(frozen=True)
class DesignPoint:
    load_ohm: float = design.LOAD_OHM
    loaded_q: float = design.LOADED_Q
    inductor_q: float = design.INDUCTOR_Q
    frequency: float = design.F0_HZ
    vdd: float = design.VDD
    inv_n_w: float = design.INV_N_W
    inv_p_w: float = design.INV_P_W
    nand_n_w: float = design.NAND_N_W
    nand_p_w: float = design.NAND_P_W
    taper_w: float = design.FIRST_N_W + design.FIRST_P_W + design.SECOND_N_W + design.SECOND_P_W
    ron_n: float = RON_N
    ron_p: float = RON_P
    q_switch: float = Q_SWITCH
    tree_factor: float = TREE_FACTOR

    def __post_init__(self):
        for name in ("load_ohm", "loaded_q", "inductor_q", "frequency", "vdd", "inv_n_w", "inv_p_w",
                     "nand_n_w", "nand_p_w", "ron_n", "ron_p", "q_switch"):
            _positive(name, getattr(self, name))
        _not_negative("tree_factor", self.tree_factor)
        _not_negative("taper_w", self.taper_w)

    @property
    def c_array(self):
        return array_capacitance(self.load_ohm, self.loaded_q, self.frequency)

    @property
    def inductance(self):
        return inductance(self.c_array, self.frequency)

    @property
    def r_ind(self):
        return inductor_resistance(self.inductance, self.inductor_q, self.frequency)

    @property
    def r_n(self):
        return self.ron_n / self.inv_n_w

    @property
    def r_p(self):
        return self.ron_p / self.inv_p_w


@dataclass(frozen=True)
class Figures:
    code: int
    c_in: float
    ideal_pout: float
    ideal_pae: float
    r_sw: float
    pout: float
    series_power: float
    cin_power: float
    gate_power: float
    probe_power: float

    @property
    def array_power(self):
        """Supply power of the array alone, without the gate drive."""
        return self.series_power + self.cin_power

    @property
    def input_power(self):
        return self.array_power + self.gate_power + self.probe_power

    @property
    def array_efficiency(self):
        return self.pout / self.array_power if self.code else 0.0

    @property
    def efficiency(self):
        return self.pout / self.input_power

    @property
    def pout_dbm(self):
        return dbm(self.pout)

    @property
    def ideal_pout_dbm(self):
        return dbm(self.ideal_pout)


def evaluate(point, code):
    code = _code(code)
    c_array = point.c_array
    r_sw = switch_resistance(code, point.r_n, point.r_p)
    c_in = input_capacitance(code, c_array)
    width = switched_width(code, point.inv_n_w, point.inv_p_w, point.nand_n_w, point.nand_p_w,
                           point.tree_factor, point.taper_w)
    return Figures(
        code=code,
        c_in=c_in,
        ideal_pout=ideal_output_power(code, point.load_ohm, point.vdd),
        ideal_pae=ideal_pae(code, point.load_ohm, c_array, point.frequency),
        r_sw=r_sw,
        pout=output_power(code, point.load_ohm, point.r_ind, r_sw, point.vdd),
        series_power=series_power(code, point.load_ohm, point.r_ind, r_sw, point.vdd),
        cin_power=c_in * point.vdd ** 2 * point.frequency,
        gate_power=gate_power(width, point.q_switch, point.vdd, point.frequency),
        probe_power=PROBES * c_array / (2 * UNITS) * point.vdd ** 2 * point.frequency,
    )


# search

@dataclass(frozen=True)
class Choice:
    point: DesignPoint
    full: Figures
    back_off: Figures
    target_dbm: float
    reached: bool
    points: int

    def summary(self):
        if self.reached:
            return (f"best full-code efficiency with P_out of at least {self.target_dbm:g} dBm "
                    f"among {self.points} points")
        return (f"no point of {self.points} reaches {self.target_dbm:g} dBm, "
                f"so this is the highest P_out")


def _values(name, values):
    if isinstance(values, (str, bytes)):
        raise SizingError(f"{name} is {values!r}, not a list of numbers")
    try:
        values = [_positive(name, value) for value in values]
    except TypeError:
        raise SizingError(f"{name} is {values!r}, not a list of numbers") from None
    if not values:
        raise SizingError(f"{name} is empty")
    return values


def search(load_ohms, inv_n_widths, ratios, target_dbm=TARGET_DBM, base=None):
    """The design point with the highest full-code efficiency whose full-code P_out reaches target_dbm.

    If no point reaches it, the point with the highest full-code P_out, and the choice says so.
    The P/N ratio sets the inverter's Wp. The NAND and the taper scale with the inverter's
    total width, keeping base's proportion, because the drive edge is what limits the switch at
    ss_hot.
    Everything else comes from base. Equal
    figures fall to the smaller switch, then the larger R_L, so that the order of the
    lists never matters.
    """
    load_ohms = _values("R_L", load_ohms)
    inv_n_widths = _values("switch width", inv_n_widths)
    ratios = _values("P/N ratio", ratios)
    target = _finite("target", target_dbm)
    base = DesignPoint() if base is None else base

    found = []
    for load_ohm in load_ohms:
        for inv_n_w in inv_n_widths:
            for ratio in ratios:
                scale = inv_n_w * (1 + ratio) / (base.inv_n_w + base.inv_p_w)
                point = replace(base, load_ohm=load_ohm, inv_n_w=inv_n_w, inv_p_w=ratio * inv_n_w,
                                nand_n_w=scale * base.nand_n_w, nand_p_w=scale * base.nand_p_w,
                                taper_w=scale * base.taper_w)
                found.append((point, evaluate(point, UNITS)))

    def tie_break(point):
        return (-(point.inv_n_w + point.inv_p_w), -point.inv_n_w, point.load_ohm)

    reaching = [(point, full) for point, full in found if full.pout_dbm >= target]
    if reaching:
        point, full = max(reaching, key=lambda item: (item[1].efficiency, item[1].pout, *tie_break(item[0])))
    else:
        point, full = max(found, key=lambda item: (item[1].pout, item[1].efficiency, *tie_break(item[0])))
    return Choice(point=point, full=full, back_off=evaluate(point, 32), target_dbm=target,
                  reached=bool(reaching), points=len(found))


# report

def _rows(point, codes):
    lines = [f"{'code':>4} {'ideal dBm':>9} {'ideal PAE':>9} {'C_in pF':>7} {'R_sw':>6} "
             f"{'P_out dBm':>9} {'array eff':>9} {'gates mW':>8} {'eff':>6}"]
    for code in codes:
        figures = evaluate(point, code)
        lines.append(f"{code:>4} {figures.ideal_pout_dbm:9.2f} {100 * figures.ideal_pae:8.1f}% "
                     f"{1e12 * figures.c_in:7.3f} {figures.r_sw:6.3f} {figures.pout_dbm:9.2f} "
                     f"{100 * figures.array_efficiency:8.1f}% {1e3 * figures.gate_power:8.2f} "
                     f"{100 * figures.efficiency:5.1f}%")
    return lines


def _describe(point):
    return (f"R_L {point.load_ohm:g} Ohm, Q_L {point.loaded_q:g}, inductor Q {point.inductor_q:g}, "
            f"inverter {point.inv_n_w:g}/{point.inv_p_w:g} um, taper {point.taper_w:g} um, "
            f"NAND LO inputs "
            f"{point.nand_n_w:g}/{point.nand_p_w:g} um")


def report(point=None, target_dbm=TARGET_DBM):
    point = DesignPoint() if point is None else point
    lines = [f"design point: {_describe(point)}",
             f"C_array {1e12 * point.c_array:.3f} pF, L {1e9 * point.inductance:.3f} nH, "
             f"R_ind {point.r_ind:.3f} Ohm, R_n {point.r_n:.1f} Ohm, R_p {point.r_p:.1f} Ohm per unit",
             *_rows(point, (UNITS, 32, 16)),
             ""]

    choice = search(SEARCH_LOADS, SEARCH_WIDTHS, SEARCH_RATIOS, target_dbm, base=point)
    lines += [f"search over R_L {', '.join(f'{value:g}' for value in SEARCH_LOADS)} Ohm, "
              f"Wn {', '.join(f'{value:g}' for value in SEARCH_WIDTHS)} um, "
              f"P/N {', '.join(f'{value:g}' for value in SEARCH_RATIOS)}",
              choice.summary(),
              f"chosen: {_describe(choice.point)}",
              *_rows(choice.point, (UNITS, 32))]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfscpaprims.sizing",
                                     description="Print the design point's figures and a search over a small grid.")
    parser.add_argument("--target-dbm", type=float, default=TARGET_DBM, help="full-code P_out that the search aims for")
    arguments = parser.parse_args(argv)
    try:
        print(report(target_dbm=arguments.target_dbm))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
