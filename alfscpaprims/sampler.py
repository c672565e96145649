"""A row of drawn MOS devices of several sizes, each with its own pins, for DRC and LVS."""

from . import tech
from .devices import Mos, box, draw_mos, pin, tap, via_count
from .guard_ring import substrate_ring
from .tech import RULES, snap

# one finger, several fingers, minimum and wide, for both kinds
SIZES = [
    Mos("nmos", 0.30),
    Mos("nmos", 1.0, fingers=4),
    Mos("nmos", 5.0, length=0.5, fingers=2),
    Mos("pmos", 0.30),
    Mos("pmos", 1.0, fingers=4),
    Mos("pmos", 5.0, length=0.5, fingers=2),
]
SPACING = 2.5
BAR = 0.30
VIA = RULES["V1.a"]


def _via1(cell, layout, x, y):
    half = VIA / 2
    box(cell, layout, "Via1", x - half, y - half, x + half, y + half)


def draw_device(cell, layout, mos, x, y, name, body=None):
    """One device at (x, y) with gate, drain and source pins, and its well tap for a PMOS."""
    bar_bottom = snap(y + mos.width + RULES["Gat.c"])
    bar_top = snap(bar_bottom + BAR)
    shapes = draw_mos(cell, layout, mos, x, y, gate_ends=(y - RULES["Gat.c"], bar_top))

    # gate bar and its contacts
    left = shapes.gates[0][0]
    right = max(shapes.gates[-1][1], snap(left + BAR))
    box(cell, layout, "GatPoly", left, bar_bottom, right, bar_top)
    size = RULES["Cnt.a"]
    count = max(1, via_count(right - left, size, RULES["Cnt.b"], RULES["Cnt.d"]))
    span = count * size + (count - 1) * RULES["Cnt.b"]
    start = snap((left + right - span) / 2)
    contact_y = snap((bar_bottom + bar_top - size) / 2)
    for index in range(count):
        cx = snap(start + index * (size + RULES["Cnt.b"]))
        box(cell, layout, "Cont", cx, contact_y, cx + size, contact_y + size)
    pad = (snap(start - RULES["M1.c1"]), contact_y, snap(start + span + RULES["M1.c1"]),
           snap(contact_y + size))
    pad = (pad[0], pad[1] - 0.07, max(pad[2], pad[0] + 0.4), pad[3] + 0.07)
    box(cell, layout, "Metal1", *pad)
    pin(cell, layout, "Metal1", f"G{name}", *pad)

    # sources down to a Metal1 bar
    sources = [index for index in shapes.strips if index % 2 == 0]
    bus_top = snap(y - 0.45)
    bus_bottom = snap(bus_top - 0.26)
    for index in sources:
        x1, y1, x2, _ = shapes.strips[index]
        box(cell, layout, "Metal1", x1, bus_bottom, x2, y1)
    x1 = shapes.strips[sources[0]][0]
    x2 = max(shapes.strips[sources[-1]][2], x1 + 0.4)
    box(cell, layout, "Metal1", x1, bus_bottom, x2, bus_top)
    pin(cell, layout, "Metal1", f"S{name}", x1, bus_bottom, x2, bus_top)

    # drains joined on Metal2
    drains = [index for index in shapes.strips if index % 2 == 1]
    middle = snap(y + mos.width / 2)
    for index in drains:
        _via1(cell, layout, shapes.columns[index], middle)
        box(cell, layout, "Metal1", shapes.columns[index] - 0.16, middle - VIA / 2 - RULES["V1.c1"],
            shapes.columns[index] + 0.16, middle + VIA / 2 + RULES["V1.c1"])
    x1 = snap(shapes.columns[drains[0]] - VIA / 2 - RULES["M1.c1"])
    x2 = snap(max(shapes.columns[drains[-1]] + VIA / 2 + RULES["M1.c1"], x1 + 0.5))
    y1, y2 = snap(middle - VIA / 2 - RULES["M1.c1"]), snap(middle + VIA / 2 + RULES["M1.c1"])
    box(cell, layout, "Metal2", x1, y1, x2, y2)
    pin(cell, layout, "Metal2", f"D{name}", x1, y1, x2, y2)

    # well tap of a PMOS, in one NWell with the device
    right_edge = shapes.activ[2]
    if mos.kind == "pmos":
        tx1 = snap(right_edge + RULES["pSD.c"] + 0.2)
        tx2 = snap(tx1 + 0.36)
        ty1, ty2 = shapes.activ[1], max(shapes.activ[3], snap(shapes.activ[1] + 0.36))
        tap(cell, layout, "n", tx1, ty1, tx2, ty2)
        pin(cell, layout, "Metal1", f"B{name}", tx1, ty1, tx2, ty2)
        well = RULES["NW.c"]
        box(cell, layout, "NWell", shapes.activ[0] - well, shapes.activ[1] - well,
            tx2 + RULES["NW.e"], max(shapes.activ[3] + well, ty2 + RULES["NW.e"]))
        right_edge = tx2 + RULES["NW.e"]
    return max(right_edge, pad[2], x2)


def draw_sampler(layout, name="mos_sampler", sizes=SIZES):
    cell = layout.create_cell(name)
    x = 0.0
    y = 1.5
    for index, mos in enumerate(sizes, start=1):
        right = draw_device(cell, layout, mos, x, y, str(index))
        x = snap(right + SPACING)

    # substrate ring around everything, the NMOS bodies
    bbox = cell.dbbox()
    margin = 1.0
    inner = (snap(bbox.left - margin), snap(bbox.bottom - margin), snap(bbox.right + margin),
             snap(bbox.top + margin))
    substrate_ring(cell, layout, inner, width=0.6, label="SUB")
    return cell


def build(path, name="mos_sampler"):
    return tech.write_cell(path, draw_sampler, name)


if __name__ == "__main__":
    import sys
    build(sys.argv[1] if len(sys.argv) > 1 else "mos_sampler.gds")
