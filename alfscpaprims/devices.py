"""Drawn devices: the cap_cmim unit and via stacks."""

import math
from dataclasses import dataclass

import klayout.db as db

from . import tech
from .tech import RULES, snap, um


def box(cell, layout, name, x1, y1, x2, y2):
    """Draw one rectangle, corners in um."""
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    shape = db.Box(um(left), um(bottom), um(right), um(top))
    cell.shapes(tech.layer(layout, name)).insert(shape)
    return shape


def label(cell, layout, metal, text, x, y):
    """Port label on a metal's pin layer, with a small pin shape under it."""
    half = 0.1
    box(cell, layout, metal + ".pin", x - half, y - half, x + half, y + half)
    cell.shapes(tech.layer(layout, metal + ".pin")).insert(db.Text(text, db.Trans(um(x), um(y))))


def pin(cell, layout, metal, text, x1, y1, x2, y2):
    """Pin shape over a drawn rectangle, with its label at the centre."""
    box(cell, layout, metal + ".pin", x1, y1, x2, y2)
    x = snap((x1 + x2) / 2)
    y = snap((y1 + y2) / 2)
    cell.shapes(tech.layer(layout, metal + ".pin")).insert(db.Text(text, db.Trans(um(x), um(y))))


def via_count(span, size, space, enclosure):
    """How many cuts of a given size fit in a span with their enclosure."""
    usable = span - 2 * enclosure
    if usable < size - 1e-9:
        return 0
    return int(math.floor((usable + space) / (size + space) + 1e-9))


def via_array(cell, layout, via, x1, y1, x2, y2, size, space, enclosure, array_space=None):
    """A centred array of square cuts inside a box; returns the number placed.

    Arrays of more than 3 x 3 cuts take the wider array spacing where the kit has one."""
    columns = via_count(x2 - x1, size, space, enclosure)
    rows = via_count(y2 - y1, size, space, enclosure)
    if array_space and columns > 3 and rows > 3:
        space = array_space
        columns = via_count(x2 - x1, size, space, enclosure)
        rows = via_count(y2 - y1, size, space, enclosure)
    if columns == 0 or rows == 0:
        raise ValueError(f"no {via} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap((x1 + x2 - width) / 2)
    bottom = snap((y1 + y2 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(cell, layout, via, x, y, x + size, y + size)
    return columns * rows


CUTS = {
    "Via1": ("V1.a", "V1.b", "V1.c1", "V1.b1"),
    "Via2": ("Vn.a", "Vn.b", "Vn.c1", "Vn.b1"),
    "Via3": ("Vn.a", "Vn.b", "Vn.c1", "Vn.b1"),
    "Via4": ("Vn.a", "Vn.b", "Vn.c1", "Vn.b1"),
    "TopVia1": ("TV1.a", "TV1.b", "TV1.c", None),
    "TopVia2": ("TV2.a", "TV2.b", "TV2.c", None),
}

TOP_ENCLOSURE = {"TopVia1": "TV1.d", "TopVia2": "TV2.d"}


def via_stack(cell, layout, bottom, top, x1, y1, x2, y2):
    """Metal pads on every level from bottom to top over one box, joined by cut arrays."""
    order = tech.METALS
    first = order.index(bottom)
    last = order.index(top)
    if last <= first:
        raise ValueError(f"via stack from {bottom} to {top}")
    for metal in order[first:last + 1]:
        box(cell, layout, metal, x1, y1, x2, y2)
    for lower, upper in zip(order[first:last], order[first + 1:last + 1]):
        via = tech.VIAS[(lower, upper)]
        size_rule, space_rule, enclosure_rule, array_rule = CUTS[via]
        enclosure = RULES[enclosure_rule]
        if via in TOP_ENCLOSURE:
            enclosure = max(enclosure, RULES[TOP_ENCLOSURE[via]])
        via_array(cell, layout, via, x1, y1, x2, y2, RULES[size_rule], RULES[space_rule], enclosure,
                  RULES[array_rule] if array_rule else None)


@dataclass(frozen=True)
class MimUnit:
    """Geometry of one cap_cmim unit, relative to the lower-left corner of its MIM."""

    width: float
    length: float

    def __post_init__(self):
        for value in (self.width, self.length):
            if not tech.on_grid(value):
                raise ValueError(f"MIM side {value} is off the 5 nm grid")
            if value < RULES["MIM.a"]:
                raise ValueError(f"MIM side {value} is under MIM.a")

    def vmim_origins(self):
        """Lower-left corners of the Vmim cuts."""
        size = RULES["TV1.a"]
        enclosure = RULES["MIM.d"]
        columns = via_count(self.width, size, tech.VMIM_SPACE, enclosure)
        rows = via_count(self.length, size, tech.VMIM_SPACE, enclosure)
        span_x = columns * size + (columns - 1) * tech.VMIM_SPACE
        span_y = rows * size + (rows - 1) * tech.VMIM_SPACE
        left = snap((self.width - span_x) / 2)
        bottom = snap((self.length - span_y) / 2)
        return [(left + c * (size + tech.VMIM_SPACE), bottom + r * (size + tech.VMIM_SPACE))
                for c in range(columns) for r in range(rows)]

    def top_plate(self):
        """TopMetal1 box over the Vmim array."""
        cuts = self.vmim_origins()
        size = RULES["TV1.a"]
        enclosure = RULES["TV1.d"]
        xs = [x for x, _ in cuts]
        ys = [y for _, y in cuts]
        return (min(xs) - enclosure, min(ys) - enclosure,
                max(xs) + size + enclosure, max(ys) + size + enclosure)

    def bottom_plate(self):
        """Metal5 box enclosing the MIM."""
        enclosure = RULES["MIM.c"]
        return (-enclosure, -enclosure, self.width + enclosure, self.length + enclosure)

    def capacitance_ff(self, area_ff_um2=1.5, perimeter_ff_um=0.04):
        """Nominal capacitance from the kit's model card values."""
        return area_ff_um2 * self.width * self.length + perimeter_ff_um * 2 * (self.width + self.length)


def draw_mim(cell, layout, unit, x, y, top_plate=True):
    """MIM, Vmim cuts and (optionally) the TopMetal1 plate of one unit at (x, y).

    The Metal5 bottom plate is left to the caller, which usually extends it."""
    box(cell, layout, "MIM", x, y, x + unit.width, y + unit.length)
    size = RULES["TV1.a"]
    for cut_x, cut_y in unit.vmim_origins():
        box(cell, layout, "Vmim", x + cut_x, y + cut_y, x + cut_x + size, y + cut_y + size)
    if top_plate:
        x1, y1, x2, y2 = unit.top_plate()
        box(cell, layout, "TopMetal1", x + x1, y + y1, x + x2, y + y2)


MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
MIN_FINGER = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
END_COLUMN = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
INNER_COLUMN = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
STRIP = 0.22


@dataclass(frozen=True)
class Mos:
    """A multi-finger thin-oxide MOS with vertical gates; width is per finger, um.

    Every diffusion column is wide enough for a contact, also where none is placed, so that
    two devices of equal finger count line their gates up."""

    kind: str
    width: float
    length: float = RULES["Gat.a"]
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in MOS_MODELS:
            raise ValueError(f"unknown MOS kind {self.kind!r}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers must be a positive integer, not {self.fingers!r}")
        for name, value in (("width", self.width), ("length", self.length)):
            if not isinstance(value, (int, float)) or value != value:
                raise ValueError(f"{name} {value!r} is not a number")
            if not tech.on_grid(value):
                raise ValueError(f"{name} {value} is off the 5 nm grid")
        if self.length < RULES["Gat.a"] - 1e-9:
            raise ValueError(f"length {self.length} is under Gat.a")
        if self.width < MIN_FINGER - 1e-9:
            raise ValueError(f"finger width {self.width} holds no contact (at least {MIN_FINGER} um)")

    @property
    def model(self):
        return MOS_MODELS[self.kind]

    @property
    def total_width(self):
        return round(self.width * self.fingers, 6)

    @property
    def pitch(self):
        return snap(self.length + INNER_COLUMN)

    @property
    def span(self):
        """Length of the Activ along x."""
        return snap(2 * END_COLUMN + self.fingers * self.length + (self.fingers - 1) * INNER_COLUMN)

    def gate_x(self, index):
        """Left edge of gate finger index, from the Activ's left edge."""
        return snap(END_COLUMN + index * self.pitch)

    def column_x(self, index):
        """Centre of diffusion column index (0 to fingers), from the Activ's left edge."""
        if index == 0:
            return snap(RULES["Cnt.c"] + RULES["Cnt.a"] / 2)
        return snap(self.gate_x(index - 1) + self.length + INNER_COLUMN / 2)

    def netlist_line(self, name, drain, gate, source, body):
        return (f"{name} {drain} {gate} {source} {body} {self.model} "
                f"w={self.total_width:g}u l={self.length:g}u ng={self.fingers}")


@dataclass
class MosShapes:
    """Where a drawn device's parts ended up, um in the cell."""

    activ: tuple
    columns: list
    gates: list
    strips: dict


def contact_column(cell, layout, x, y1, y2):
    """A column of contacts centred on x between y1 and y2; returns the Metal1 strip box."""
    size = RULES["Cnt.a"]
    count = via_count(y2 - y1, size, RULES["Cnt.b"], 0.0)
    if count < 1:
        raise ValueError(f"no contact fits between {y1} and {y2}")
    span = count * size + (count - 1) * RULES["Cnt.b"]
    bottom = snap((y1 + y2 - span) / 2)
    for index in range(count):
        y = snap(bottom + index * (size + RULES["Cnt.b"]))
        box(cell, layout, "Cont", x - size / 2, y, x + size / 2, y + size)
    strip = (snap(x - STRIP / 2), snap(bottom - RULES["M1.c1"]), snap(x + STRIP / 2),
             snap(bottom + span + RULES["M1.c1"]))
    box(cell, layout, "Metal1", *strip)
    return strip


def draw_mos(cell, layout, mos, x, y, contacts=None, margins=(0.0, 0.0), gate_ends=None, implant=True):
    """Draw one device with its Activ's lower-left corner at (x, y).

    contacts lists, per diffusion column, whether it gets contacts and a Metal1 strip;
    margins keeps the contacts that far further from the bottom and top Activ edges, to make
    room for wiring next to the device. gate_ends gives the bottom and top of the gate
    fingers (default Gat.c beyond the Activ). implant draws the pSD and, for a PMOS, the NWell
    of this device alone; cells that share them draw their own."""
    columns = mos.fingers + 1
    contacts = [True] * columns if contacts is None else list(contacts)
    if len(contacts) != columns:
        raise ValueError(f"{len(contacts)} contact flags for {columns} columns")
    activ = (x, y, snap(x + mos.span), snap(y + mos.width))
    box(cell, layout, "Activ", *activ)

    # gate fingers
    bottom, top = gate_ends or (y - RULES["Gat.c"], y + mos.width + RULES["Gat.c"])
    if bottom > y - RULES["Gat.c"] + 1e-9 or top < y + mos.width + RULES["Gat.c"] - 1e-9:
        raise ValueError("gate fingers must pass the Activ by Gat.c")
    gates = []
    for index in range(mos.fingers):
        left = snap(x + mos.gate_x(index))
        box(cell, layout, "GatPoly", left, bottom, left + mos.length, top)
        gates.append((left, snap(left + mos.length)))

    # contacts and Metal1 strips
    enclosure = RULES["Cnt.c"]
    centres = [snap(x + mos.column_x(index)) for index in range(columns)]
    strips = {}
    for index, (centre, wanted) in enumerate(zip(centres, contacts)):
        if wanted:
            strips[index] = contact_column(cell, layout, centre, y + enclosure + margins[0],
                                           y + mos.width - enclosure - margins[1])

    if implant and mos.kind == "pmos":
        box(cell, layout, "pSD", activ[0] - RULES["pSD.c"], activ[1] - RULES["pSD.i"],
            activ[2] + RULES["pSD.c"], activ[3] + RULES["pSD.i"])
        well = RULES["NW.c"]
        box(cell, layout, "NWell", activ[0] - well, activ[1] - well, activ[2] + well, activ[3] + well)
    return MosShapes(activ=activ, columns=centres, gates=gates, strips=strips)


def tap(cell, layout, kind, x1, y1, x2, y2, well=True):
    """A substrate (p+, kind "p") or well (n+, kind "n") tie: Activ, contacts, Metal1.

    A p+ tie gets its pSD; an n+ tie gets NWell around it by NW.e if well is set."""
    box(cell, layout, "Activ", x1, y1, x2, y2)
    enclosure = RULES["Cnt.c"]
    size = RULES["Cnt.a"]
    count = via_count(x2 - x1, size, RULES["Cnt.b"] + 0.02, enclosure)
    rows = via_count(y2 - y1, size, RULES["Cnt.b"], enclosure)
    if count < 1 or rows < 1:
        raise ValueError(f"tap {x2 - x1:.3f} x {y2 - y1:.3f} um holds no contact")
    via_array(cell, layout, "Cont", x1, y1, x2, y2, size, RULES["Cnt.b"] + 0.02, enclosure)
    box(cell, layout, "Metal1", x1, y1, x2, y2)
    if kind == "p":
        grow = RULES["pSD.c1"]
        box(cell, layout, "pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    elif kind == "n":
        if well:
            grow = RULES["NW.e"]
            box(cell, layout, "NWell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    else:
        raise ValueError(f"unknown tap kind {kind!r}")
