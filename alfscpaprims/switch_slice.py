"""The switch slice: a NAND2 gating the LO with the unit's enable, and the inverter that drives
one bottom plate.

The NMOS row sits on the VSS tie at the bottom and the PMOS row under the VDD tie at the top.
The NAND's four gates (EN, LO, LO, EN) run straight from the NMOS row into the PMOS row, and
the band between the rows carries the LO and EN contacts and the inverter's common gate bar.
The NAND output (net drive) is joined on Metal2 and comes down a Metal1 line between the NAND
and the inverter to that bar. The inverter's drains are joined on Metal2, where OUT is pinned.
"""

from dataclasses import dataclass


from . import tech
from .devices import Mos, box, contact_column, draw_mos, pin, tap
from . import design
from .tech import RULES, snap

VIA = RULES["V1.a"]


@dataclass(frozen=True)
class SliceGeometry:
    nand_n: Mos
    nand_p: Mos
    inv_n: Mos
    inv_p: Mos
    left: float = 0.5
    tie_height: float = 0.36
    band: float = 1.2
    gap: float = 0.7
    margin: float = 0.1

    @property
    def n_bottom(self):
        """Bottom of the NMOS Activ: pSD.j clear of the substrate tie's implant."""
        return snap(0.12 + self.tie_height + RULES["pSD.c1"] + RULES["pSD.j"] + 0.04)

    @property
    def n_height(self):
        return max(self.nand_n.width, self.inv_n.width)

    @property
    def p_bottom(self):
        return snap(self.n_bottom + self.n_height + self.band)

    @property
    def p_top(self):
        return snap(self.p_bottom + max(self.nand_p.width, self.inv_p.width))

    @property
    def inverter_x(self):
        return snap(self.left + self.nand_n.span + self.gap)

    @property
    def drive_x(self):
        return snap(self.left + self.nand_n.span + self.gap / 2)

    @property
    def width(self):
        return snap(self.inverter_x + max(self.inv_n.span, self.inv_p.span) + 0.55)

    @property
    def height(self):
        return snap(self.p_top + RULES["pSD.i"] + 0.05 + self.tie_height + RULES["NW.e"])

    def check(self):
        if self.nand_n.fingers != 4 or self.nand_p.fingers != 4:
            raise ValueError("the NAND is drawn as four gates on one Activ per row, two per device")
        if self.nand_n.span != self.nand_p.span:
            raise ValueError("the NAND's NMOS and PMOS must line their gates up")
        if self.inv_n.length != self.inv_p.length:
            raise ValueError("the inverter's gates share one bar")
        if self.inv_n.fingers % 2 or self.inv_p.fingers % 2:
            raise ValueError("inverter finger counts must be even, so that both ends are sources")
        if self.band < 1.2 - 1e-9:
            raise ValueError("the band between the rows needs 1.2 um for three contact rows")
        return self


def default_geometry():
    """The slice of the design table."""
    length = design.SLICE_L
    return SliceGeometry(
        nand_n=Mos("nmos", design.NAND_N_W / design.NAND_N_FINGERS, length, 2 * design.NAND_N_FINGERS),
        nand_p=Mos("pmos", design.NAND_P_W / design.NAND_P_FINGERS, length, 2 * design.NAND_P_FINGERS),
        inv_n=Mos("nmos", snap(design.INV_N_W / design.INV_N_FINGERS), length, design.INV_N_FINGERS),
        inv_p=Mos("pmos", snap(design.INV_P_W / design.INV_P_FINGERS), length, design.INV_P_FINGERS),
    )


def _via1(cell, layout, x, y):
    half = VIA / 2
    box(cell, layout, "Via1", x - half, y - half, x + half, y + half)


def _m2_bar(cell, layout, x1, x2, y):
    """Metal2 bar over Via1 cuts at x1 and x2, with end caps."""
    half = VIA / 2 + RULES["Vn.c1"]
    return box(cell, layout, "Metal2", min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def _gate_contact(cell, layout, x, y, line_to=None):
    """Contact on a gate at (x, y) with its poly pad and a Metal1 pad or line to x = line_to."""
    size = RULES["Cnt.a"]
    half = size / 2
    pad = half + RULES["Cnt.d"]
    box(cell, layout, "GatPoly", x - pad, y - pad, x + pad, y + pad)
    box(cell, layout, "Cont", x - half, y - half, x + half, y + half)
    if line_to is None:
        return None
    return box(cell, layout, "Metal1", line_to, y - half - 0.02, x + half + RULES["M1.c1"], y + half + 0.02)


def draw_switch_slice(layout, name="switch_slice", geometry=None):
    geometry = (geometry or default_geometry()).check()
    cell = layout.create_cell(name)
    width, height = geometry.width, geometry.height
    n_bottom, p_bottom, p_top = geometry.n_bottom, geometry.p_bottom, geometry.p_top
    band_bottom = snap(n_bottom + geometry.n_height)
    left, inverter_x, drive_x = geometry.left, geometry.inverter_x, geometry.drive_x
    margin = geometry.margin

    # supply ties and rails
    tie = geometry.tie_height
    # the p+ tie starts 0.02 um higher than its rail, which keeps NW.f to the well of the
    # slice below it in the array
    tap(cell, layout, "p", 0.3, 0.14, width - 0.3, 0.12 + tie)
    box(cell, layout, "Metal1", 0, 0, width, 0.6)
    vdd_tie = snap(height - RULES["NW.e"] - tie)
    tap(cell, layout, "n", 0.3, vdd_tie, width - 0.3, vdd_tie + tie, well=False)
    vdd_rail = (snap(vdd_tie + tie / 2 - 0.3), snap(vdd_tie + tie / 2 + 0.3))
    box(cell, layout, "Metal1", 0, vdd_rail[0], width, vdd_rail[1])
    box(cell, layout, "NWell", 0, snap(p_bottom - RULES["NW.c"]), width, height)

    # devices; gate ends are set so the NAND gates cross the band and the inverter's meet its bar
    bar = (snap(band_bottom + geometry.band / 2 - 0.15), snap(band_bottom + geometry.band / 2 + 0.15))
    n_end = snap(n_bottom - RULES["Gat.c"])
    p_end = snap(p_top + RULES["Gat.c"])
    nand_n = draw_mos(cell, layout, geometry.nand_n, left, n_bottom, contacts=[True, True, False, True, True],
                      margins=(0, margin), gate_ends=(n_end, p_end))

    # the two halves of the NAND's series node meet under the drain, which stops short of them
    mid = (nand_n.strips[1][0], nand_n.strips[1][1], nand_n.strips[3][2], snap(nand_n.strips[1][1] + 0.28))
    box(cell, layout, "Metal1", *mid)
    nand_n.strips[2] = contact_column(cell, layout, nand_n.columns[2], mid[3] + RULES["M1.b"] + RULES["M1.c1"],
                                      n_bottom + geometry.nand_n.width - RULES["Cnt.c"] - margin)
    nand_p = draw_mos(cell, layout, geometry.nand_p, left, p_bottom, margins=(margin, 0),
                      gate_ends=(n_end, p_end), implant=False)
    inv_n = draw_mos(cell, layout, geometry.inv_n, inverter_x, n_bottom, margins=(0, margin),
                     gate_ends=(n_end, bar[1]))
    inv_p = draw_mos(cell, layout, geometry.inv_p, inverter_x, p_bottom, margins=(margin, 0),
                     gate_ends=(bar[0], p_end), implant=False)
    activ_right = max(nand_p.activ[2], inv_p.activ[2])
    box(cell, layout, "pSD", left - RULES["pSD.c"], p_bottom - RULES["pSD.i"],
        activ_right + RULES["pSD.c"], p_top + RULES["pSD.i"])

    # sources to the rails
    for shapes in (nand_n, inv_n):
        for index in ([0, 4] if shapes is nand_n else range(0, len(shapes.columns), 2)):
            x1, y1, x2, _ = shapes.strips[index]
            box(cell, layout, "Metal1", x1, 0.3, x2, y1 + 0.1)
    for shapes, columns in ((nand_p, [1, 3]), (inv_p, range(0, len(inv_p.columns), 2))):
        for index in columns:
            x1, _, x2, y2 = shapes.strips[index]
            box(cell, layout, "Metal1", x1, y2 - 0.1, x2, vdd_rail[0] + 0.3)

    # LO: a poly bridge over the two middle gates, EN: contacts on the two outer gates, both
    # with Metal1 lines out to the left edge
    gates = [snap((x1 + x2) / 2) for x1, x2 in nand_n.gates]
    lo_y = snap(band_bottom + RULES["Cnt.e"] + 0.04 + RULES["Cnt.a"] / 2)
    en_y = snap(p_bottom - RULES["Cnt.e"] - 0.05 - RULES["Cnt.a"] / 2)
    pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    box(cell, layout, "GatPoly", nand_n.gates[1][0], lo_y - pad, nand_n.gates[2][1], lo_y + pad)
    lo_line = _gate_contact(cell, layout, nand_n.columns[2], lo_y, line_to=0)
    _gate_contact(cell, layout, gates[0], en_y)
    en_line = _gate_contact(cell, layout, gates[3], en_y, line_to=0)
    pin(cell, layout, "Metal1", "LO", 0, lo_line.bottom * tech.DBU, 0.4, lo_line.top * tech.DBU)
    pin(cell, layout, "Metal1", "EN", 0, en_line.bottom * tech.DBU, 0.4, en_line.top * tech.DBU)

    # inverter gate bar, reaching left to the drive line
    bar_right = max(inv_n.gates[-1][1], inv_p.gates[-1][1])
    box(cell, layout, "GatPoly", drive_x - 0.15, bar[0], bar_right, bar[1])
    _gate_contact(cell, layout, drive_x, snap((bar[0] + bar[1]) / 2))

    # drive: the NMOS drain climbs on Metal2 to the PMOS drains' bar, which reaches the drive
    # line down to the bar contact. The bar stays low in the PMOS row, because the array's
    # bottom-plate landing sits just above the slice's upper Metal2 bar, and only OUT may meet it.
    n_via = snap(n_bottom + geometry.n_height / 2)
    p_tab = snap(p_bottom + 0.35 * (p_top - p_bottom))
    line_half = 0.13
    box(cell, layout, "Metal1", drive_x - line_half, snap((bar[0] + bar[1]) / 2) - 0.15,
        drive_x + line_half, p_tab + VIA / 2 + RULES["V1.c1"])
    for index in (0, 2, 4):
        _via1(cell, layout, nand_p.columns[index], p_tab)
    _via1(cell, layout, drive_x, p_tab)
    _m2_bar(cell, layout, nand_p.columns[0], drive_x, p_tab)
    _via1(cell, layout, nand_n.columns[2], n_via)
    half = VIA / 2 + RULES["Vn.c"] + 0.005
    box(cell, layout, "Metal2", nand_n.columns[2] - half, n_via - VIA / 2 - RULES["Vn.c1"],
        nand_n.columns[2] + half, p_tab)

    # OUT: inverter drains joined on Metal2
    out_y = snap(p_bottom + 0.65 * (p_top - p_bottom))
    drains = [inv_p.columns[index] for index in range(1, len(inv_p.columns), 2)]
    for x in drains:
        _via1(cell, layout, x, out_y)
    shape = _m2_bar(cell, layout, drains[0], drains[-1], out_y)
    out_x = inv_n.columns[1]
    n_drain_y = snap(n_bottom + geometry.n_height / 2)
    for index in range(1, len(inv_n.columns), 2):
        _via1(cell, layout, inv_n.columns[index], n_drain_y)
    _m2_bar(cell, layout, inv_n.columns[1], inv_n.columns[-2], n_drain_y)
    half = VIA / 2 + RULES["Vn.c"] + 0.005
    box(cell, layout, "Metal2", out_x - half, n_drain_y, out_x + half, out_y)
    pin(cell, layout, "Metal2", "OUT", shape.left * tech.DBU, shape.bottom * tech.DBU,
        shape.right * tech.DBU, shape.top * tech.DBU)

    # supply pins
    pin(cell, layout, "Metal1", "VSS", 0, 0, width, 0.6)
    pin(cell, layout, "Metal1", "VDD", 0, vdd_rail[0], width, vdd_rail[1])
    box(cell, layout, "prBoundary", 0, 0, width, height)
    return cell


def build(path, name="switch_slice"):
    return tech.write_cell(path, draw_switch_slice, name)


if __name__ == "__main__":
    import sys
    build(sys.argv[1] if len(sys.argv) > 1 else "switch_slice.gds")
