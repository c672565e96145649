"""Duty-cycle tuners: a coarse and a fine current-starved inverter, each followed by a
restoring inverter (the thesis, section 3.2.2).

duty_tuner_n starves the pull-downs and duty_tuner_p the pull-ups. Both are drawn by one
routine in a tuned frame, with the starving devices in the row of the starved type at the
bottom, and duty_tuner_p is that frame mirrored so that its NMOS row ends up at the bottom.
"""

import math
import sys
from dataclasses import dataclass, fields, replace

import klayout.db as db

from . import tech
from .devices import MIN_FINGER, Mos, box, draw_mos, pin, tap
from .guard_ring import substrate_ring
from . import design
from .tech import RULES, snap

KINDS = ("n", "p")
CELLS = {"duty_tuner_n": "n", "duty_tuner_p": "p"}
# Magic extracts every finger as a device of its own, and the duty bench slows with their
# count, so we take fingers as wide as a row can reasonably be.
MAX_FINGER = 4.0
COARSE_COUNT = 5
FINE_COUNT = 8

VIA = RULES["V1.a"]
CONTACT = RULES["Cnt.a"]
RING = 0.6
TIE = 0.36
EDGE = 0.8                     # Activ to the inner edge of the ring
GAP = 0.4                      # between starving devices
PAIR_GAP = 0.6                 # between a stage's inverter and its restoring inverter
STAGE_GAP = 0.8
BAND = 0.7
SHORTEST_ROW = 0.5             # keeps the starved node's Metal2 clear of the line along the bar
LINE = 0.29                    # Metal2 lines, and the height of Metal1 pads under Via1
PAD = (0.24, 0.38)             # Metal1 under a contact and a via, at least M1.d in area
INPUT_PAD = (0.30, 0.34)
STRIP = 0.22
POLY_PAD = CONTACT / 2 + RULES["Cnt.d"]
SHORTEST_STARVING = 0.45


# Sizes

def equal_step_sizes(first, second, count):
    """Sizes S_0 .. S_{count-1} of a starving column with equal delay steps, eq. 3.16 of the
    thesis: S_{i+1} = S_i (n_i + S_i) / (n_i - S_i), with n_i the sum of S_0 .. S_{i-1}."""
    for label, value in (("S_0", first), ("S_1", second)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{label} = {value!r} is not a number")
        if value <= 0:
            raise ValueError(f"{label} = {value} must be positive")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ValueError(f"count must be an integer of at least 2, not {count!r}")
    sizes = [float(first), float(second)]
    while len(sizes) < count:
        before = sum(sizes[:-1])
        last = sizes[-1]
        if before <= last:
            raise ValueError(f"the sequence runs away after S_{len(sizes) - 1} = {last:g}, "
                             f"which is not smaller than the {before:g} before it")
        sizes.append(last * (before + last) / (before - last))
    return sizes


def sized_mos(kind, width, length):
    """A device of a total width in equal fingers of at most MAX_FINGER, on the 5 nm grid.

    The finger width is snapped, so the total can be a few nm off the width asked for."""
    for label, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{label} {value!r} is not a number")
    if width < MIN_FINGER - 1e-9:
        raise ValueError(f"width {width:g} um is under the smallest finger, {MIN_FINGER:g} um")
    fingers = math.ceil(round(width / MAX_FINGER, 6))
    return Mos(kind, snap(width / fingers), snap(length), fingers)


@dataclass(frozen=True)
class TunerSizes:
    """Every device of one tuner, named as in its schematic."""

    mpc: Mos
    mnc: Mos
    msc0: Mos
    msc1: Mos
    msc2: Mos
    msc3: Mos
    msc4: Mos
    mr1n: Mos
    mr1p: Mos
    mpf: Mos
    mnf: Mos
    msf0: Mos
    msf1: Mos
    msf2: Mos
    msf3: Mos
    msf4: Mos
    msf5: Mos
    msf6: Mos
    msf7: Mos
    mr2n: Mos
    mr2p: Mos

    @property
    def coarse_starving(self):
        return tuple(getattr(self, f"msc{index}") for index in range(COARSE_COUNT))

    @property
    def fine_starving(self):
        return tuple(getattr(self, f"msf{index}") for index in range(FINE_COUNT))

    def devices(self):
        """(schematic name, Mos) of every device, in field order."""
        return [(field.name.upper(), getattr(self, field.name)) for field in fields(self)]

    def resized(self, name, width):
        """A copy with one device at another total width, its kind and L kept."""
        field = name.lower()
        if field not in {item.name for item in fields(self)}:
            raise ValueError(f"no device {name!r} in a tuner")
        mos = getattr(self, field)
        return replace(self, **{field: sized_mos(mos.kind, width, mos.length)})


def tuner_sizes(kind="n"):
    """The sizes of the design table for one polarity."""
    if kind not in KINDS:
        raise ValueError(f"tuner kind must be one of {KINDS}, not {kind!r}")
    length = design.SLICE_L
    tuned, scale = ("nmos", 1.0) if kind == "n" else ("pmos", design.TUNER_P_SCALE)
    coarse = equal_step_sizes(*design.TUNER_COARSE_S, COARSE_COUNT)
    fine = equal_step_sizes(*design.TUNER_FINE_S, FINE_COUNT)
    starving = {}
    for index, size in enumerate(coarse):
        starving[f"msc{index}"] = sized_mos(tuned, size * design.TUNER_COARSE_UNIT_W * scale,
                                            design.TUNER_COARSE_L)
    for index, size in enumerate(fine):
        starving[f"msf{index}"] = sized_mos(tuned, size * design.TUNER_FINE_UNIT_W * scale,
                                            design.TUNER_FINE_L)
    if kind == "n":
        inverters = dict(
            mnc=sized_mos("nmos", design.TUNER_COARSE_N_W, length),
            mpc=sized_mos("pmos", design.TUNER_COARSE_P_W, length),
            mnf=sized_mos("nmos", design.TUNER_FINE_N_W, length),
            mpf=sized_mos("pmos", design.TUNER_FINE_P_W, length),
        )
    else:
        inverters = dict(
            mnc=sized_mos("nmos", design.TUNER_P_COARSE_N_W, length),
            mpc=sized_mos("pmos", design.TUNER_COARSE_N_W * scale, length),
            mnf=sized_mos("nmos", design.TUNER_P_FINE_N_W, length),
            mpf=sized_mos("pmos", design.TUNER_FINE_N_W * scale, length),
        )
    return TunerSizes(
        mr1n=sized_mos("nmos", design.TUNER_FIRST_N_W, length),
        mr1p=sized_mos("pmos", design.TUNER_FIRST_P_W, length),
        mr2n=sized_mos("nmos", design.TUNER_OUT_N_W, length),
        mr2p=sized_mos("pmos", design.TUNER_OUT_P_W, length),
        **inverters, **starving)


# Layout

@dataclass(frozen=True)
class Stage:
    """One current-starved inverter and its restoring inverter, as drawn in the tuned frame."""

    starving: tuple            # baseline first
    controls: tuple            # one port for each starving device after the baseline
    series: Mos                # tuned type, from the stage node to the starved node
    pull: Mos                  # the other type, from the far rail to the stage node
    restore_tuned: Mos
    restore_other: Mos

    def check(self, tuned, other):
        kinds = [(mos, tuned) for mos in (*self.starving, self.series, self.restore_tuned)]
        kinds += [(self.pull, other), (self.restore_other, other)]
        for mos, kind in kinds:
            if mos.kind != kind:
                raise ValueError(f"a {mos.kind} where the tuner needs a {kind}")
        if len(self.controls) != len(self.starving) - 1:
            raise ValueError(f"{len(self.starving)} starving devices for {len(self.controls)} controls")
        for mos in self.starving:
            if mos.length < SHORTEST_STARVING - 1e-9:
                raise ValueError(f"starving L {mos.length} um leaves no room for the gate contacts "
                                 f"between the source columns (at least {SHORTEST_STARVING} um)")
        for first, second in ((self.series, self.pull), (self.restore_tuned, self.restore_other)):
            if first.length != second.length:
                raise ValueError("the two devices of an inverter must line their gates up")
        return self


def stages(kind, sizes):
    """The coarse and the fine stage of a tuner, in the tuned frame."""
    if kind not in KINDS:
        raise ValueError(f"tuner kind must be one of {KINDS}, not {kind!r}")
    coarse_controls = tuple(f"DC{index}" for index in range(COARSE_COUNT - 1))
    fine_controls = tuple(f"DF{index}" for index in range(FINE_COUNT - 1))
    if kind == "n":
        coarse = Stage(sizes.coarse_starving, coarse_controls, sizes.mnc, sizes.mpc, sizes.mr1n, sizes.mr1p)
        fine = Stage(sizes.fine_starving, fine_controls, sizes.mnf, sizes.mpf, sizes.mr2n, sizes.mr2p)
        tuned, other = "nmos", "pmos"
    else:
        coarse = Stage(sizes.coarse_starving, coarse_controls, sizes.mpc, sizes.mnc, sizes.mr1p, sizes.mr1n)
        fine = Stage(sizes.fine_starving, fine_controls, sizes.mpf, sizes.mnf, sizes.mr2p, sizes.mr2n)
        tuned, other = "pmos", "nmos"
    return coarse.check(tuned, other), fine.check(tuned, other)


@dataclass(frozen=True)
class Frame:
    """Heights in the tuned frame, in um from the outer edge of the ring next to the starved rail.

    In duty_tuner_n the ring itself is the starved rail (VSS) and a VDD tie inside the ring is
    the far rail. In duty_tuner_p it is the other way round."""

    kind: str
    bottom_height: float
    top_height: float

    @property
    def starved_tie(self):
        bottom = snap(RING + 0.3 + RULES["NW.e"])
        return (bottom, snap(bottom + TIE)) if self.kind == "p" else None

    @property
    def bottom_rail(self):
        """Top edge of the Metal1 that the bottom row's sources run down to."""
        return self.starved_tie[1] if self.kind == "p" else RING

    @property
    def gate_y(self):
        """Contacts on the starving gates, below the bottom row."""
        return snap(self.bottom_rail + 0.25 + PAD[1] / 2)

    @property
    def row_y(self):
        return snap(self.gate_y + CONTACT / 2 + RULES["Cnt.e"] + 0.03)

    @property
    def starved_y(self):
        """The Metal2 line of the starved node, across the bottom row."""
        return snap(self.row_y + 0.35)

    @property
    def band_y(self):
        return snap(self.row_y + self.bottom_height)

    @property
    def bar_y(self):
        """Gate bars, gate contacts and the Metal2 signal line, in the band between the rows."""
        return snap(self.band_y + BAND / 2)

    @property
    def top_y(self):
        return snap(self.band_y + BAND)

    @property
    def top_end(self):
        return snap(self.top_y + self.top_height)

    @property
    def far_tie(self):
        bottom = snap(self.top_end + RULES["pSD.i"] + 0.05)
        return (bottom, snap(bottom + TIE)) if self.kind == "n" else None

    @property
    def inner_top(self):
        if self.kind == "n":
            return snap(self.far_tie[1] + RULES["NW.e"] + 0.3)
        return snap(self.top_end + RULES["pSD.j"] + 0.15)

    @property
    def top_rail(self):
        """Bottom edge of the Metal1 that the top row's sources run up to."""
        return self.far_tie[0] if self.kind == "n" else self.inner_top

    @property
    def height(self):
        return snap(self.inner_top + RING)


def _via1(cell, layout, x, y):
    half = VIA / 2
    box(cell, layout, "Via1", x - half, y - half, x + half, y + half)


def _poly_contact(cell, layout, x, y, pad=None):
    """Contact on poly at (x, y) with its poly pad, and a Metal1 pad of the given size."""
    box(cell, layout, "GatPoly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
    box(cell, layout, "Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    if pad:
        box(cell, layout, "Metal1", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def _to_rail(cell, layout, strip, rail, up):
    x1, y1, x2, y2 = strip
    if up:
        box(cell, layout, "Metal1", x1, y2 - 0.1, x2, rail + 0.1)
    else:
        box(cell, layout, "Metal1", x1, rail - 0.1, x2, y1 + 0.1)


def _join_drains(cell, layout, shapes, mos, row):
    """Odd columns of a device with more than one of them, joined on Metal2 across the row."""
    odd = list(range(1, mos.fingers + 1, 2))
    if len(odd) < 2:
        return
    y = snap(row + mos.width / 2)
    for column in odd:
        _via1(cell, layout, shapes.columns[column], y)
    box(cell, layout, "Metal2", shapes.columns[odd[0]] - LINE / 2, y - LINE / 2,
        shapes.columns[odd[-1]] + LINE / 2, y + LINE / 2)


def _draw_stage(cell, layout, frame, stage, x, pins):
    """Draw one stage from x. Returns the x of its input contact and of its output, and its right edge."""
    row, bar, top = frame.row_y, frame.bar_y, frame.top_y
    cap = RULES["Gat.c"]

    # starving devices
    starved = []
    for index, mos in enumerate(stage.starving):
        baseline = index == 0
        ends = (row - cap, bar + POLY_PAD) if baseline else (frame.gate_y - POLY_PAD, row + mos.width + cap)
        shapes = draw_mos(cell, layout, mos, x, row, gate_ends=ends, implant=False)
        for column, strip in shapes.strips.items():
            if column % 2 == 0:
                _to_rail(cell, layout, strip, frame.bottom_rail, up=False)
            else:
                x1, y1, x2, y2 = strip
                box(cell, layout, "Metal1", x1, y1, x2, max(y2, frame.starved_y + LINE / 2, y1 + 0.45))
                _via1(cell, layout, shapes.columns[column], frame.starved_y)
                starved.append(shapes.columns[column])
        centres = [snap((left + right) / 2) for left, right in shapes.gates]
        if baseline:
            # the baseline is always on, so its gates are joined above the row and tied to the far rail
            box(cell, layout, "GatPoly", shapes.gates[0][0], bar - POLY_PAD, shapes.gates[-1][1], bar + POLY_PAD)
            _poly_contact(cell, layout, centres[0], bar)
            box(cell, layout, "Metal1", centres[0] - PAD[0] / 2, bar - PAD[1] / 2, centres[0] + PAD[0] / 2,
                frame.top_rail + 0.1)
        else:
            for centre in centres:
                _poly_contact(cell, layout, centre, frame.gate_y, PAD)
                _via1(cell, layout, centre, frame.gate_y)
            box(cell, layout, "Metal2", centres[0] - LINE / 2, frame.gate_y - LINE / 2,
                centres[-1] + LINE / 2, frame.gate_y + LINE / 2)
            pin_x = snap((centres[0] + centres[-1]) / 2)
            box(cell, layout, "Metal2", pin_x - LINE / 2, 0, pin_x + LINE / 2, frame.gate_y)
            pins.append(("Metal2", stage.controls[index - 1], pin_x - LINE / 2, 0, pin_x + LINE / 2, RING))
        x = snap(shapes.activ[2] + GAP)

    # stage inverter, with the series device under the pull device
    series = draw_mos(cell, layout, stage.series, x, row, gate_ends=(row - cap, bar + POLY_PAD), implant=False)
    pull = draw_mos(cell, layout, stage.pull, x, top, gate_ends=(bar - POLY_PAD, top + stage.pull.width + cap),
                    implant=False)
    for column in range(0, stage.series.fingers + 1, 2):
        x1, y1, x2, y2 = series.strips[column]
        box(cell, layout, "Metal1", x1, y1, x2, max(y2, frame.starved_y + LINE / 2))
        _via1(cell, layout, series.columns[column], frame.starved_y)
        starved.append(series.columns[column])
    for column in range(0, stage.pull.fingers + 1, 2):
        _to_rail(cell, layout, pull.strips[column], frame.top_rail, up=True)
    box(cell, layout, "Metal2", min(starved) - LINE / 2, frame.starved_y - LINE / 2,
        max(starved) + LINE / 2, frame.starved_y + LINE / 2)

    # stage node
    # The two devices may differ in finger count. A drain column that only one of them has
    # runs into the band as far as the Metal1 line to the restoring gate.
    node_x = series.columns[1]
    for column in range(1, max(stage.series.fingers, stage.pull.fingers) + 1, 2):
        low = series.strips[column][3] - 0.1 if column in series.strips else bar - LINE / 2
        high = pull.strips[column][1] + 0.1 if column in pull.strips else bar + LINE / 2
        centre = series.columns[column] if column in series.strips else pull.columns[column]
        box(cell, layout, "Metal1", centre - STRIP / 2, low, centre + STRIP / 2, high)
    gate_right = max(series.gates[-1][1], pull.gates[-1][1])
    input_x = series.columns[0]
    box(cell, layout, "GatPoly", input_x - POLY_PAD, bar - POLY_PAD, gate_right, bar + POLY_PAD)
    _poly_contact(cell, layout, input_x, bar, INPUT_PAD)
    _via1(cell, layout, input_x, bar)

    # restoring inverter
    pair_right = max(series.activ[2], pull.activ[2])
    contact_x = snap(pair_right + PAIR_GAP / 2)
    restore_x = snap(pair_right + PAIR_GAP)
    tuned = draw_mos(cell, layout, stage.restore_tuned, restore_x, row, gate_ends=(row - cap, bar + POLY_PAD),
                     implant=False)
    other = draw_mos(cell, layout, stage.restore_other, restore_x, top,
                     gate_ends=(bar - POLY_PAD, top + stage.restore_other.width + cap), implant=False)
    gate_right = max(tuned.gates[-1][1], other.gates[-1][1])
    box(cell, layout, "GatPoly", contact_x - POLY_PAD, bar - POLY_PAD, gate_right, bar + POLY_PAD)
    _poly_contact(cell, layout, contact_x, bar)
    box(cell, layout, "Metal1", node_x - STRIP / 2, bar - LINE / 2, contact_x + LINE / 2, bar + LINE / 2)
    for column in range(0, stage.restore_tuned.fingers + 1, 2):
        _to_rail(cell, layout, tuned.strips[column], frame.bottom_rail, up=False)
    for column in range(0, stage.restore_other.fingers + 1, 2):
        _to_rail(cell, layout, other.strips[column], frame.top_rail, up=True)
    _join_drains(cell, layout, tuned, stage.restore_tuned, row)
    _join_drains(cell, layout, other, stage.restore_other, top)
    output_x = tuned.columns[1]
    box(cell, layout, "Metal1", output_x - STRIP / 2, tuned.strips[1][3] - 0.1, output_x + STRIP / 2,
        other.strips[1][1] + 0.1)
    _via1(cell, layout, output_x, bar)
    return input_x, output_x, max(tuned.activ[2], other.activ[2])


def draw_tuner(layout, name, kind="n", sizes=None):
    sizes = tuner_sizes(kind) if sizes is None else sizes
    coarse, fine = stages(kind, sizes)
    bottom_widths = [mos.width for stage in (coarse, fine)
                     for mos in (*stage.starving, stage.series, stage.restore_tuned)]
    top_widths = [mos.width for stage in (coarse, fine) for mos in (stage.pull, stage.restore_other)]
    frame = Frame(kind, max(*bottom_widths, SHORTEST_ROW), max(top_widths))
    cell = layout.create_cell(name)
    pins = []

    # stages, linked on Metal2 along the bar
    coarse_in, coarse_out, right = _draw_stage(cell, layout, frame, coarse, RING + EDGE, pins)
    fine_in, fine_out, right = _draw_stage(cell, layout, frame, fine, snap(right + STAGE_GAP), pins)
    width = snap(right + EDGE + RING)
    height = frame.height
    bar = frame.bar_y
    box(cell, layout, "Metal2", 0, bar - LINE / 2, coarse_in + LINE / 2, bar + LINE / 2)
    box(cell, layout, "Metal2", coarse_out - LINE / 2, bar - LINE / 2, fine_in + LINE / 2, bar + LINE / 2)
    box(cell, layout, "Metal2", fine_out - LINE / 2, bar - LINE / 2, width, bar + LINE / 2)
    pins.append(("Metal2", "IN", 0, bar - LINE / 2, RING, bar + LINE / 2))
    pins.append(("Metal2", "OUT", width - RING, bar - LINE / 2, width, bar + LINE / 2))

    # VDD tie, NWell and pSD
    well_left, well_right = RING + 0.3, snap(width - RING - 0.3)
    tie_left, tie_right = snap(well_left + RULES["NW.e"]), snap(well_right - RULES["NW.e"])
    if kind == "n":
        tie = frame.far_tie
        box(cell, layout, "NWell", well_left, frame.top_y - RULES["NW.c"], well_right, tie[1] + RULES["NW.e"])
        box(cell, layout, "pSD", RING, frame.top_y - RULES["pSD.i"], width - RING, frame.top_end + RULES["pSD.i"])
    else:
        tie = frame.starved_tie
        box(cell, layout, "NWell", well_left, RING + 0.3, well_right, frame.band_y + RULES["NW.c"])
        box(cell, layout, "pSD", RING, frame.row_y - RULES["pSD.i"], width - RING, frame.band_y + RULES["pSD.i"])
    tap(cell, layout, "n", tie_left, tie[0], tie_right, tie[1], well=False)
    pins.append(("Metal1", "VDD", tie_left, tie[0], tie_right, tie[1]))

    # duty_tuner_p is the tuned frame upside down
    if kind == "p":
        cell.transform(db.Trans(0, True, 0, tech.um(height)))
        pins = [(metal, text, x1, snap(height - top), x2, snap(height - bottom))
                for metal, text, x1, bottom, x2, top in pins]

    substrate_ring(cell, layout, (RING, RING, width - RING, height - RING), width=RING, label="VSS")
    for metal, text, x1, y1, x2, y2 in pins:
        pin(cell, layout, metal, text, x1, y1, x2, y2)
    box(cell, layout, "prBoundary", 0, 0, width, height)
    return cell


def build(path, name):
    if name not in CELLS:
        raise ValueError(f"no tuner cell {name!r} (the cells are {', '.join(CELLS)})")
    return tech.write_cell(path, lambda layout, cell: draw_tuner(layout, cell, CELLS[name]), name)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[2] not in CELLS:
        sys.exit(f"usage: python -m alfscpaprims.tuner OUT.gds {{{'|'.join(CELLS)}}}")
    build(sys.argv[1], sys.argv[2])
