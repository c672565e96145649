"""The common-centroid cap_cmim unit array with its dummy ring, top-plate mesh and guard ring.

Each unit cell holds one MIM whose TopMetal1 plate runs straight up into the row's TopMetal1
rail, and a Metal5 bottom plate with a tab under that rail, where a via stack lands the bottom
plate on Metal2. The rails of the coded rows carry TOP and are collected by TopMetal2 straps on
the column boundaries, which run up to the TOP pin at the top edge. Dummy and probe units carry
the same shapes, but their rail pieces join a TopMetal1 ring on VSS around the array, which
drops to the substrate guard ring under it.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import centroid, tech
from .devices import MimUnit, box, draw_mim, pin, via_stack
from .guard_ring import substrate_ring
from . import design
from .tech import RULES, snap, um


@dataclass(frozen=True)
class ArrayGeometry:
    unit: MimUnit = field(default_factory=lambda: MimUnit(design.UNIT_W, design.UNIT_L))
    pitch_x: float = design.PITCH_X
    pitch_y: float = design.PITCH_Y
    columns: int = design.COLUMNS
    rows: int = design.ROWS
    bits: int = design.BITS
    rail_width: float = RULES["TV2.a"] + 2 * RULES["TV2.c"]
    rail_overlap: float = 0.2
    strap_width: float = RULES["TM2.a"]
    landing_width: float = 1.2
    landing_metal: str = "Metal2"
    ring_width: float = 0.6
    ring_clearance: float = 0.3

    @property
    def mim_origin(self):
        """Lower-left corner of the MIM in its unit cell."""
        return (snap((self.pitch_x - self.unit.width) / 2), snap(RULES["Mn.b"] / 2 + RULES["MIM.c"]))

    @property
    def rail(self):
        """Bottom and top of a row's TopMetal1 rail, in the unit cell.

        The rail overlaps the top edge of its own row's MIMs, because TopMetal1 that stops
        short of a MIM must stay MIM.e away from it."""
        _, mim_y = self.mim_origin
        bottom = snap(mim_y + self.unit.length - self.rail_overlap)
        return bottom, snap(bottom + self.rail_width)

    @property
    def landing(self):
        """Box of the bottom-plate landing stack, under the rail."""
        _, mim_y = self.mim_origin
        bottom = snap(mim_y + self.unit.length + tech.VIA4_TO_MIM - RULES["Vn.c1"])
        height = 2 * RULES["Vn.a"] + RULES["Vn.b"] + 2 * RULES["Vn.c1"] + 0.03
        left = snap((self.pitch_x - self.landing_width) / 2)
        return (left, bottom, snap(left + self.landing_width), snap(bottom + height))

    @property
    def side_clearance(self):
        """How far the VSS side bars stand off the dummy columns, so that they keep TM1.b from
        the dummies' TopMetal1 plates."""
        plate_left = self.mim_origin[0] + self.unit.top_plate()[0]
        return snap(max(0.0, RULES["TM1.b"] - plate_left))

    def gap(self, boundary_x, solid_left):
        """Ends of the TopMetal1 rail pieces either side of a break at a column boundary.

        The piece on the solid side ends 0.1 um over that side's MIM, and the other piece
        starts TM1.b later, which must leave it MIM.e clear of its own MIM."""
        inside = snap(self.mim_origin[0] + 0.1)
        if solid_left:
            return boundary_x - inside, boundary_x - inside + RULES["TM1.b"]
        return boundary_x + inside - RULES["TM1.b"], boundary_x + inside

    def check(self):
        unit = self.unit
        bottom = unit.bottom_plate()
        if self.pitch_x - (bottom[2] - bottom[0]) < RULES["Mn.b"]:
            raise ValueError(f"pitch_x {self.pitch_x} is too small for the Metal5 plates")
        top = unit.top_plate()
        if self.pitch_x - (top[2] - top[0]) < RULES["TM1.b"]:
            raise ValueError(f"pitch_x {self.pitch_x} is too small for the TopMetal1 plates")
        if self.pitch_x - unit.width < RULES["MIM.b"]:
            raise ValueError(f"pitch_x {self.pitch_x} is too small for MIM.b")
        if self.pitch_x < 2 * RULES["TM2.a"]:
            raise ValueError("pitch_x too small for a TopMetal2 strap on every column boundary")
        mim_x, mim_y = self.mim_origin
        rail_bottom, rail_top = self.rail
        if rail_bottom > mim_y + unit.length:
            raise ValueError("the rail does not overlap the MIM")
        if self.pitch_y + mim_y + top[1] - rail_top < RULES["TM1.b"]:
            raise ValueError(f"pitch_y {self.pitch_y} puts a rail within TM1.b of the next top plate")
        if self.pitch_y + mim_y - rail_top < RULES["MIM.e"]:
            raise ValueError(f"pitch_y {self.pitch_y} puts a rail within MIM.e of the next MIM")
        landing = self.landing
        if landing[3] + RULES["Mn.b"] > self.pitch_y + mim_y - RULES["MIM.c"]:
            raise ValueError("the landing reaches the next row's bottom plate")
        if landing[1] + RULES["Vn.c1"] < mim_y + unit.length + tech.VIA4_TO_MIM - 1e-9:
            raise ValueError("Via4 of the landing is too close to the MIM")
        if 2 * mim_x + 0.1 - RULES["TM1.b"] < RULES["MIM.e"] - 1e-9:
            raise ValueError("pitch_x leaves no room for a rail break")
        return self


def unit_cell(layout, geometry, name="cap_unit"):
    """One unit: MIM, Vmim, TopMetal1 plate up to the rail, Metal5 plate with its landing."""
    cell = layout.create_cell(name)
    unit = geometry.unit
    mim_x, mim_y = geometry.mim_origin
    draw_mim(cell, layout, unit, mim_x, mim_y, top_plate=False)

    plate = unit.top_plate()
    rail_bottom, rail_top = geometry.rail
    box(cell, layout, "TopMetal1", mim_x + plate[0], mim_y + plate[1], mim_x + plate[2],
        snap((rail_bottom + rail_top) / 2))

    x1, y1, x2, y2 = unit.bottom_plate()
    box(cell, layout, "Metal5", mim_x + x1, mim_y + y1, mim_x + x2, mim_y + y2)
    landing = geometry.landing
    box(cell, layout, "Metal5", landing[0], mim_y + y2 - 0.1, landing[2], landing[3])
    via_stack(cell, layout, geometry.landing_metal, "Metal5", *landing)
    return cell


def landing_centre(geometry, column, row):
    """Centre of a unit's landing; column and row count from the core's lower-left unit."""
    x1, y1, x2, y2 = geometry.landing
    return (snap(column * geometry.pitch_x + (x1 + x2) / 2), snap(row * geometry.pitch_y + (y1 + y2) / 2))


def draw_cap_array(layout, name="cap_array", geometry=None, sites=None):
    """Draw the array cell and return it; the core's lower-left unit cell starts at (0, 0)."""
    geometry = (geometry or ArrayGeometry()).check()
    if sites is None:
        sites = centroid.build_map(geometry.bits, geometry.columns, geometry.rows)
    columns, rows = geometry.columns, geometry.rows
    px, py = geometry.pitch_x, geometry.pitch_y
    top = layout.create_cell(name)
    unit = unit_cell(layout, geometry, name + "_unit")

    # units: the core and its ring of dummies
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(column * px), um(row * py))))

    # TopMetal1 rails: TOP along the core rows, VSS on the dummies and under the probes
    rail_bottom, rail_top = geometry.rail
    bar_width = geometry.rail_width
    clear = geometry.side_clearance
    left_bar = (-px - clear - bar_width, -px - clear)
    right_bar = ((columns + 1) * px + clear, (columns + 1) * px + clear + bar_width)
    probe_columns = {row: column for (column, row), site in sites.items() if site.bit == centroid.PROBE}
    for row in range(-1, rows + 1):
        y1 = row * py + rail_bottom
        y2 = row * py + rail_top
        if row in (-1, rows):
            box(top, layout, "TopMetal1", left_bar[0], y1, right_bar[1], y2)
            continue
        start, stop = 0, columns
        probe = probe_columns.get(row)
        if probe == 0:
            start = 1
        elif probe == columns - 1:
            stop = columns - 1
        elif probe is not None:
            raise ValueError("a probe must sit in the first or last core column")
        left_end, top_start = geometry.gap(start * px, solid_left=True)
        top_stop, right_start = geometry.gap(stop * px, solid_left=False)
        box(top, layout, "TopMetal1", left_bar[0], y1, left_end, y2)
        box(top, layout, "TopMetal1", top_start, y1, top_stop, y2)
        box(top, layout, "TopMetal1", right_start, y1, right_bar[1], y2)

    # VSS ring: side bars joining the dummy rails
    bar_bottom = -py + rail_bottom
    bar_top = rows * py + rail_top
    for x1, x2 in (left_bar, right_bar):
        box(top, layout, "TopMetal1", x1, bar_bottom, x2, bar_top)

    # guard ring, its sides under the bars
    width = geometry.ring_width
    clearance = geometry.ring_clearance
    inner = (snap(left_bar[0] + (bar_width - width) / 2 + width), -py - clearance,
             snap(right_bar[1] - (bar_width - width) / 2 - width), (rows + 1) * py + clearance)
    ring = substrate_ring(top, layout, inner, width=width, label="VSS")

    # the VSS bars drop to the guard ring once in every row
    for x1, x2 in (left_bar, right_bar):
        for row in range(0, rows + 1):
            y1 = snap(row * py + 0.95)
            via_stack(top, layout, "Metal1", "TopMetal1", x1, y1, x2, y1 + bar_width)

    # dummy bottom plates to the guard ring on the landing metal
    metal = geometry.landing_metal
    strap = 0.6
    ring_left = (inner[0] - width, inner[0])
    ring_right = (inner[2], inner[2] + width)
    ring_bottom = (inner[1] - width, inner[1])
    ring_top = (inner[3], inner[3] + width)
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            if 0 <= column < columns and 0 <= row < rows:
                continue
            x, y = landing_centre(geometry, column, row)
            if column in (-1, columns):
                side = ring_left if column == -1 else ring_right
                box(top, layout, metal, min(x, side[0]), y - strap / 2, max(x, side[1]), y + strap / 2)
                via_stack(top, layout, "Metal1", metal, side[0], y - strap / 2, side[1], y + strap / 2)
            else:
                side = ring_bottom if row == -1 else ring_top
                box(top, layout, metal, x - strap / 2, min(y, side[0]), x + strap / 2, max(y, side[1]))
                via_stack(top, layout, "Metal1", metal, x - strap / 2, side[0], x + strap / 2, side[1])

    # TopMetal2 straps on the column boundaries, with TopVia2 wherever a TOP rail lies under them
    strap_half = geometry.strap_width / 2
    bar_y1 = snap(ring.outer[3] - 2.5)
    bar_y2 = snap(ring.outer[3] + 0.5)
    via_half = RULES["TV2.a"] / 2
    for boundary in range(1, columns):
        x = boundary * px
        box(top, layout, "TopMetal2", x - strap_half, rail_bottom, x + strap_half, bar_y2)
        for row in range(rows):
            probe = probe_columns.get(row)
            if probe is not None and boundary in (probe, probe + 1):
                continue
            centre_y = snap(row * py + (rail_bottom + rail_top) / 2)
            box(top, layout, "TopVia2", x - via_half, centre_y - via_half, x + via_half, centre_y + via_half)
    box(top, layout, "TopMetal2", px - strap_half, bar_y1, (columns - 1) * px + strap_half, bar_y2)
    pin(top, layout, "TopMetal2", "TOP", px - strap_half, bar_y1, (columns - 1) * px + strap_half, bar_y2)

    # bottom-plate pins
    for (column, row), site in sites.items():
        x, y = landing_centre(geometry, column, row)
        half = geometry.landing_width / 2 - 0.1
        pin(top, layout, metal, site.name, x - half, y - 0.2, x + half, y + 0.2)
    return top


def build(path, name="cap_array"):
    return tech.write_cell(path, draw_cap_array, name)


if __name__ == "__main__":
    import sys
    build(sys.argv[1] if len(sys.argv) > 1 else "cap_array.gds")
