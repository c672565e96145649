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
