"""Closed substrate (p+) and well (n+) guard rings."""

from dataclasses import dataclass

from . import tech
from .devices import box, pin
from .tech import RULES, snap


@dataclass(frozen=True)
class Ring:
    """Outer and inner edges of a drawn ring, um."""

    outer: tuple
    inner: tuple


def _frame(cell, layout, name, inner, width):
    x1, y1, x2, y2 = inner
    box(cell, layout, name, x1 - width, y1 - width, x2 + width, y1)
    box(cell, layout, name, x1 - width, y2, x2 + width, y2 + width)
    box(cell, layout, name, x1 - width, y1, x1, y2)
    box(cell, layout, name, x2, y1, x2 + width, y2)


def _contact_row(cell, layout, x1, y1, x2, y2):
    """Contacts along one straight side of the ring, centred in its width."""
    size = RULES["Cnt.a"]
    space = RULES["Cnt.b"] + 0.02
    enclosure = RULES["Cnt.c"]
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 2 * enclosure + space) // (size + space))
    if count < 1:
        return
    span = count * size + (count - 1) * space
    start = snap(((x1 + x2) if horizontal else (y1 + y2)) / 2 - span / 2)
    middle = snap(((y1 + y2) if horizontal else (x1 + x2)) / 2 - size / 2)
    for index in range(count):
        offset = snap(start + index * (size + space))
        if horizontal:
            box(cell, layout, "Cont", offset, middle, offset + size, middle + size)
        else:
            box(cell, layout, "Cont", middle, offset, middle + size, offset + size)


def substrate_ring(cell, layout, inner, width=0.6, label="VSS"):
    """p+ substrate ring (Activ, pSD, Cont, Metal1) just outside an inner box, um.

    Returns the Ring; the Metal1 of the ring carries a pin with the given label."""
    if width < RULES["Cnt.a"] + 2 * RULES["Cnt.c"] - 1e-9:
        raise ValueError(f"ring width {width} holds no contact")
    x1, y1, x2, y2 = (snap(value) for value in inner)
    if x2 - x1 < 1.0 or y2 - y1 < 1.0:
        raise ValueError("the ring needs an inner box of at least 1 um")
    _frame(cell, layout, "Activ", (x1, y1, x2, y2), width)
    _frame(cell, layout, "Metal1", (x1, y1, x2, y2), width)
    enclosure = max(RULES["pSD.c1"], 0.1)
    _frame(cell, layout, "pSD", (x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure),
           width + 2 * enclosure)

    # contacts: full rows along the bottom and top, side rows between them
    clear = RULES["Cnt.b"]
    _contact_row(cell, layout, x1 - width, y1 - width, x2 + width, y1)
    _contact_row(cell, layout, x1 - width, y2, x2 + width, y2 + width)
    _contact_row(cell, layout, x1 - width, y1 + clear, x1, y2 - clear)
    _contact_row(cell, layout, x2, y1 + clear, x2 + width, y2 - clear)

    if label:
        pin(cell, layout, "Metal1", label, x1 - width, y1 - width, x2 + width, y1)
    return Ring(outer=(x1 - width, y1 - width, x2 + width, y2 + width), inner=(x1, y1, x2, y2))
