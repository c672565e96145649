"""Small drawn layouts for the layout rule check tests."""

import random

import klayout.db as db

from alfscpaprims import tech
from alfscpaprims.devices import MimUnit, box, draw_mim, label, pin, via_array
from alfscpaprims.tech import RULES

UNIT = MimUnit(3.37, 3.37)
PITCH = (6.0, 6.6)
WIDE_PITCH = (7.0, 7.2)

CODED = "coded"
DUMMY = "dummy"
DUMMY_TOP_ON_TOP = "dummy with its top plate on TOP"
DUMMY_SHORTED = "dummy tied to VSS and to TOP"

# unit geometry relative to the MIM corner, um
PLATE = UNIT.top_plate()
BOTTOM = UNIT.bottom_plate()
METAL5_TOP = 5.3
TIE_TOP = 5.24
TOPVIA1 = (1.475, 4.4)
RING_WIDTH = 0.6
RING_MARGIN = 2.0


def new_cell(name="checks_case"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell(name)


def write(layout, folder, name):
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# units and arrays

def draw_unit(cell, layout, x, y, role, bottom_net):
    draw_mim(cell, layout, UNIT, x, y)
    box(cell, layout, "Metal5", x + BOTTOM[0], y + BOTTOM[1], x + BOTTOM[2], y + METAL5_TOP)
    label(cell, layout, "Metal5", bottom_net, x - 0.3, y + 1.685)

    if role in (DUMMY, DUMMY_SHORTED):
        box(cell, layout, "TopMetal1", x + PLATE[0], y + PLATE[3], x + PLATE[2], y + TIE_TOP)
        size = RULES["TV1.a"]
        box(cell, layout, "TopVia1", x + TOPVIA1[0], y + TOPVIA1[1],
            x + TOPVIA1[0] + size, y + TOPVIA1[1] + size)

    if role in (CODED, DUMMY_TOP_ON_TOP, DUMMY_SHORTED):
        centre_x = x + (PLATE[0] + PLATE[2]) / 2
        centre_y = y + (PLATE[1] + PLATE[3]) / 2
        half = RULES["TV2.a"] / 2
        box(cell, layout, "TopVia2", centre_x - half, centre_y - half, centre_x + half, centre_y + half)


def draw_array(cell, layout, origin=(0.0, 0.0), columns=5, rows=5, pitch=PITCH, ring=True,
               roles=None, omit=(), prefix="C", hierarchical=False):
    """Units on a grid, the outer ring dummies unless ring is False, coded units tied to TOP.

    Returns the extent of the drawn Metal5 in um."""
    roles = roles or {}
    joined_to_top = []
    index = 0
    for row in range(rows):
        for column in range(columns):
            if (column, row) in omit:
                continue
            on_ring = column in (0, columns - 1) or row in (0, rows - 1)
            role = roles.get((column, row), DUMMY if ring and on_ring else CODED)
            if role == CODED:
                bottom_net = f"{prefix}{index}"
                index += 1
            else:
                bottom_net = "VSS"
            x = origin[0] + column * pitch[0]
            y = origin[1] + row * pitch[1]
            if hierarchical:
                unit = layout.create_cell(f"{prefix}_unit_{column}_{row}")
                draw_unit(unit, layout, 0.0, 0.0, role, bottom_net)
                cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(tech.um(x), tech.um(y))))
            else:
                draw_unit(cell, layout, x, y, role, bottom_net)
            if role != DUMMY:
                joined_to_top.append((x, y))

    if joined_to_top:
        left = min(x for x, _ in joined_to_top) + PLATE[0]
        bottom = min(y for _, y in joined_to_top) + PLATE[1]
        right = max(x for x, _ in joined_to_top) + PLATE[2]
        top = max(y for _, y in joined_to_top) + PLATE[3]
        box(cell, layout, "TopMetal2", left, bottom, right, top)
        pin(cell, layout, "TopMetal2", "TOP", left, bottom, right, top)

    return (origin[0] + BOTTOM[0], origin[1] + BOTTOM[1],
            origin[0] + (columns - 1) * pitch[0] + BOTTOM[2],
            origin[1] + (rows - 1) * pitch[1] + METAL5_TOP)


# guard ring

def ring_box(extent):
    """Outer edge of the guard ring drawn around an extent."""
    space = RING_MARGIN + RING_WIDTH
    return (extent[0] - space, extent[1] - space, extent[2] + space, extent[3] + space)


def draw_guard_ring(cell, layout, extent, net="VSS", gap=False, metal_gap=False):
    """Closed p+ ring with Metal1 and contacts around an extent, with an optional cut on the right side."""
    x1, y1, x2, y2 = ring_box(extent)
    bars = [
        (x1, y1, x2, y1 + RING_WIDTH),
        (x1, y2 - RING_WIDTH, x2, y2),
        (x1, y1 + RING_WIDTH, x1 + RING_WIDTH, y2 - RING_WIDTH),
    ]
    right = (x2 - RING_WIDTH, y1 + RING_WIDTH, x2, y2 - RING_WIDTH)
    middle = round((y1 + y2) / 2, 3)
    cut = [(right[0], right[1], right[2], middle - 0.5), (right[0], middle + 0.5, right[2], right[3])]

    enclosure = RULES["pSD.c1"]
    for bar in bars + (cut if gap else [right]):
        box(cell, layout, "Activ", *bar)
        box(cell, layout, "pSD", bar[0] - enclosure, bar[1] - enclosure, bar[2] + enclosure, bar[3] + enclosure)
    for bar in bars + (cut if gap or metal_gap else [right]):
        box(cell, layout, "Metal1", *bar)
        via_array(cell, layout, "Cont", *bar, RULES["Cnt.a"], RULES["Cnt.b"], RULES["Cnt.c"])

    if net is not None:
        label(cell, layout, "Metal1", net, round((x1 + x2) / 2, 3), y1 + RING_WIDTH / 2)
    return (x1, y1, x2, y2)


def union(*extents):
    return (min(e[0] for e in extents), min(e[1] for e in extents),
            max(e[2] for e in extents), max(e[3] for e in extents))


# cases

def good_array(folder, name="good_array", hierarchical=False, **array_options):
    """A 5 x 5 array (3 x 3 coded units, 16 dummies) inside a guard ring; options change the array."""
    layout, cell = new_cell()
    extent = draw_array(cell, layout, hierarchical=hierarchical, **array_options)
    draw_guard_ring(cell, layout, extent)
    return write(layout, folder, name)


def guard_ring_variant(folder, name, **ring_options):
    layout, cell = new_cell()
    extent = draw_array(cell, layout)
    if ring_options.pop("ring", True):
        draw_guard_ring(cell, layout, extent, **ring_options)
    return write(layout, folder, name)


def device_outside(folder, layer_name):
    layout, cell = new_cell()
    extent = draw_array(cell, layout)
    ring = draw_guard_ring(cell, layout, extent)
    x = ring[2] + 3.0
    box(cell, layout, layer_name, x, 0.0, x + 1.0, 1.0)
    return write(layout, folder, f"outside_{layer_name}")


def odd_mim(folder):
    """The good array with a notch of MIM added to the centre unit."""
    layout, cell = new_cell()
    extent = draw_array(cell, layout)
    x = 2 * PITCH[0] + UNIT.width
    y = 2 * PITCH[1]
    box(cell, layout, "MIM", x, y, x + 0.6, y + 1.2)
    draw_guard_ring(cell, layout, extent)
    return write(layout, folder, "odd_mim")


def two_arrays(folder, bad_first):
    """A good 5 x 5 array and a 3 x 3 array without dummies, side by side in one guard ring."""
    layout, cell = new_cell()
    good_origin, bad_origin = ((40.0, 0.0), (0.0, 0.0)) if bad_first else ((0.0, 0.0), (40.0, 0.0))
    good = draw_array(cell, layout, origin=good_origin, prefix="A")
    bad = draw_array(cell, layout, origin=bad_origin, columns=3, rows=3, ring=False, prefix="B")
    draw_guard_ring(cell, layout, union(good, bad))
    name = "two_arrays_bad_first" if bad_first else "two_arrays_good_first"
    return write(layout, folder, name), good_origin, bad_origin


def two_pitches(folder, wide_first, wide_columns=5, wide_rows=5):
    """Two good arrays of the same unit at different pitches, side by side in one guard ring."""
    layout, cell = new_cell()
    narrow = {"prefix": "A"}
    wide = {"columns": wide_columns, "rows": wide_rows, "pitch": WIDE_PITCH, "prefix": "B"}
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    first_extent = draw_array(cell, layout, **first)
    second_extent = draw_array(cell, layout, origin=(round(first_extent[2] + 10.0, 3), 0.0), **second)
    draw_guard_ring(cell, layout, union(first_extent, second_extent))
    order = "wide_first" if wide_first else "narrow_first"
    return write(layout, folder, f"two_pitches_{order}_{wide_columns}x{wide_rows}")


def nested_rings(folder, inner_first):
    """The array ring, and a small tap ring around an NWell inside it, drawn in either order."""
    layout, cell = new_cell()
    extent = draw_array(cell, layout)
    well = (extent[2] + 4.0, 0.0, extent[2] + 6.0, 2.0)
    box(cell, layout, "NWell", *well)
    rings = [well, union(extent, ring_box(well))]
    for ring in (rings if inner_first else rings[::-1]):
        draw_guard_ring(cell, layout, ring)
    return write(layout, folder, "nested_rings_inner_first" if inner_first else "nested_rings_outer_first")


def separate_rings(folder, small_first):
    """The array ring, and a small tap ring around an NWell beside it, drawn in either order."""
    layout, cell = new_cell()
    extent = draw_array(cell, layout)
    well = (ring_box(extent)[2] + 6.0, 0.0, ring_box(extent)[2] + 8.0, 2.0)
    box(cell, layout, "NWell", *well)
    rings = [well, extent]
    for ring in (rings if small_first else rings[::-1]):
        draw_guard_ring(cell, layout, ring)
    return write(layout, folder, "separate_rings_small_first" if small_first else "separate_rings_large_first")


def ring_only(folder):
    layout, cell = new_cell()
    draw_guard_ring(cell, layout, (0.0, 0.0, 10.0, 10.0))
    return write(layout, folder, "ring_only")


def two_top_cells(folder):
    layout, cell = new_cell("first")
    draw_guard_ring(cell, layout, draw_array(cell, layout))
    other = layout.create_cell("second")
    draw_guard_ring(other, layout, draw_array(other, layout))
    return write(layout, folder, "two_top_cells")


def empty_cell(folder):
    layout, _ = new_cell()
    return write(layout, folder, "empty_cell")


def no_cells(folder):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return write(layout, folder, "no_cells")


def garbled(folder, seed=1):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(seed).randbytes(4096))
    return path


def truncated(folder):
    source = good_array(folder, name="whole")
    data = source.read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    return path
