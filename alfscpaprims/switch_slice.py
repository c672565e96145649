"""The switch slice: a NAND2 gating the LO with the unit's enable, and a taper of three inverters
that drives one bottom plate.

Every gate stands in one row at one pitch, the NAND's four first, then the first, the second and
the output inverter, each NMOS finger under its PMOS finger. The NMOS row sits on the VSS tie and
the PMOS row under the VDD tie. The NAND's gates cross the band between the rows, which carries the
LO and EN contacts, and each inverter's fingers meet a poly bar across the band. Each stage's
drains are joined on Metal2 and carried to the next stage's bar, and OUT is pinned on the output
inverter's PMOS drains.
"""

from dataclasses import dataclass

from . import tech
from .capacitor_array import ArrayGeometry
from .devices import Mos, box, contact_column, pin, tap
from . import design
from .tech import RULES, snap

VIA = RULES["V1.a"]
BAR_HALF = 0.15
M2_HALF = snap(VIA / 2 + RULES["Vn.c"] + 0.01)


@dataclass(frozen=True)
class SliceGeometry:
    nand_n: Mos
    nand_p: Mos
    stages: tuple                     # (NMOS, PMOS) of each inverter, first to output
    out_y: float                      # height of the OUT bar on the PMOS drains
    left: float = 0.31
    right: float = 0.31
    tie_height: float = 0.36
    band: float = 1.2
    margin: float = 0.1
    # Drains are joined on Metal2 this far up each row. The NMOS joint stays above the root riser
    # of the turned tree, which crosses the output inverter's NMOS drains, and the PMOS joint of
    # the NAND and the first two inverters stays below the unit's landing, which only OUT may meet.
    n_joint: float = 2.1
    p_joint: float = 0.95

    @property
    def fingers(self):
        return self.nand_n.fingers + sum(n.fingers for n, _ in self.stages)

    @property
    def row(self):
        """One device over every finger of the row, for the gate and column positions."""
        return Mos("nmos", self.nand_n.width, self.nand_n.length, self.fingers)

    @property
    def n_bottom(self):
        """Bottom of the NMOS Activ: pSD.j clear of the substrate tie's implant."""
        return snap(0.12 + self.tie_height + RULES["pSD.c1"] + RULES["pSD.j"] + 0.04)

    @property
    def n_top(self):
        return snap(self.n_bottom + self.nand_n.width)

    @property
    def p_bottom(self):
        return snap(self.n_top + self.band)

    @property
    def p_top(self):
        return snap(self.p_bottom + self.stages[0][1].width)

    @property
    def nand_top(self):
        return snap(self.p_bottom + self.nand_p.width)

    @property
    def bar(self):
        middle = snap(self.n_top + self.band / 2)
        return snap(middle - BAR_HALF), snap(middle + BAR_HALF)

    @property
    def width(self):
        return snap(self.left + self.row.span + self.right)

    @property
    def height(self):
        return snap(self.p_top + RULES["pSD.i"] + 0.05 + self.tie_height + RULES["NW.e"])

    @property
    def vdd_rail(self):
        """Centre of the VDD tie and its rail."""
        return snap(self.height - RULES["NW.e"] - self.tie_height / 2)

    def column(self, index):
        return snap(self.left + self.row.column_x(index))

    def gate(self, index):
        left = snap(self.left + self.row.gate_x(index))
        return left, snap(left + self.row.length)

    def stage_gates(self):
        """First and last gate index of each inverter."""
        found = []
        start = self.nand_n.fingers
        for n, _ in self.stages:
            found.append((start, start + n.fingers - 1))
            start += n.fingers
        return found

    def output_sources(self):
        """x of the output inverter's source columns, which carry the edge current."""
        first, final = self.stage_gates()[-1]
        return [self.column(index) for index in range(first, final + 2, 2)]

    def output_span(self):
        """From the output inverter's first source column to the end of the row."""
        first, _ = self.stage_gates()[-1]
        return self.column(first), snap(self.left + self.row.span)

    def check(self):
        if self.nand_n.fingers != 4 or self.nand_p.fingers != 4:
            raise ValueError("the NAND is drawn as four gates on one Activ per row, two per device")
        for n, p in self.stages:
            if n.fingers != p.fingers:
                raise ValueError("each inverter needs as many NMOS as PMOS fingers, one under the other")
            if n.fingers % 2:
                raise ValueError("inverter finger counts must be even, so that both ends are sources")
            if n.width != self.nand_n.width:
                raise ValueError("every NMOS finger is as wide as the NAND's, on one Activ")
            if p.width != self.stages[0][1].width:
                raise ValueError("every inverter PMOS finger has one width, on one Activ")
            if n.length != self.nand_n.length or p.length != self.nand_n.length:
                raise ValueError("every gate of the row has one length")
        if self.stages[0][1].width < self.nand_p.width:
            raise ValueError("the inverters' PMOS fingers may not be shorter than the NAND's")
        if self.band < 1.2 - 1e-9:
            raise ValueError("the band between the rows needs 1.2 um for three contact rows")
        reach = snap(VIA / 2 + RULES["V1.c1"] + RULES["M1.c1"] + RULES["Cnt.c"])
        if not reach <= self.n_joint <= self.nand_n.width - reach - self.margin:
            raise ValueError(f"the NMOS drains cannot be joined {self.n_joint} um up the row")
        if not reach + self.margin <= self.p_joint <= self.nand_p.width - reach:
            raise ValueError(f"the PMOS drains cannot be joined {self.p_joint} um up the row")
        if not self.p_bottom + reach + self.margin <= self.out_y <= self.p_top - reach:
            raise ValueError(f"OUT at {self.out_y} is off the PMOS drains")
        return self

    def enable_tie(self):
        """Metal1 from the EN line up to the NAND's first PMOS source, which ties EN to VDD."""
        x = self.column(0)
        half = 0.11
        en_y = snap(self.p_bottom - RULES["Cnt.e"] - 0.05 - RULES["Cnt.a"] / 2)
        return snap(x - half), en_y, snap(x + half), snap(self.p_bottom + 0.6)


def _devices(n_width, p_width, n_fingers, p_fingers):
    length = design.SLICE_L
    return (Mos("nmos", snap(n_width / n_fingers), length, n_fingers),
            Mos("pmos", snap(p_width / p_fingers), length, p_fingers))


def default_geometry():
    """The slice of the design table, OUT level with the unit's bottom-plate landing."""
    landing = ArrayGeometry().landing
    return SliceGeometry(
        nand_n=Mos("nmos", design.NAND_N_W / design.NAND_N_FINGERS, design.SLICE_L, 2 * design.NAND_N_FINGERS),
        nand_p=Mos("pmos", design.NAND_P_W / design.NAND_P_FINGERS, design.SLICE_L, 2 * design.NAND_P_FINGERS),
        stages=(
            _devices(design.FIRST_N_W, design.FIRST_P_W, design.FIRST_N_FINGERS, design.FIRST_P_FINGERS),
            _devices(design.SECOND_N_W, design.SECOND_P_W, design.SECOND_N_FINGERS, design.SECOND_P_FINGERS),
            _devices(design.INV_N_W, design.INV_P_W, design.INV_N_FINGERS, design.INV_P_FINGERS),
        ),
        out_y=snap((landing[1] + landing[3]) / 2 - design.SLICE_Y),
    )


def _via1(cell, layout, x, y):
    half = VIA / 2
    box(cell, layout, "Via1", x - half, y - half, x + half, y + half)


def _m2_bar(cell, layout, x1, x2, y):
    """Metal2 bar over Via1 cuts at x1 and x2, with end caps."""
    half = VIA / 2 + RULES["Vn.c1"]
    return box(cell, layout, "Metal2", min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def _m2_riser(cell, layout, x, y1, y2):
    low, high = sorted((y1, y2))
    box(cell, layout, "Metal2", x - M2_HALF, low, x + M2_HALF, high)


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
    n_bottom, n_top = geometry.n_bottom, geometry.n_top
    p_bottom, p_top, nand_top = geometry.p_bottom, geometry.p_top, geometry.nand_top
    left, margin = geometry.left, geometry.margin
    row = geometry.row
    activ_right = snap(left + row.span)
    column = geometry.column
    nand = geometry.nand_n.fingers
    last = geometry.fingers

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

    # Activ: one NMOS row, and a PMOS row that steps up past the NAND's last gate. The step stands
    # Gat.d clear of that gate's end, so the shared source column has contacts only below it.
    box(cell, layout, "Activ", left, n_bottom, activ_right, n_top)
    step = snap(geometry.gate(nand - 1)[1] + RULES["Gat.d"])
    box(cell, layout, "Activ", left, p_bottom, geometry.gate(nand)[0], nand_top)
    box(cell, layout, "Activ", step, p_bottom, activ_right, p_top)
    box(cell, layout, "pSD", left - RULES["pSD.c"], p_bottom - RULES["pSD.i"], activ_right + RULES["pSD.c"],
        p_top + RULES["pSD.i"])

    # gates: the NAND's cross the band, the inverters' stand on their bars
    n_end = snap(n_bottom - RULES["Gat.c"])
    bar = geometry.bar
    for index in range(last):
        x1, x2 = geometry.gate(index)
        top = snap((nand_top if index < nand else p_top) + RULES["Gat.c"])
        box(cell, layout, "GatPoly", x1, n_end, x2, top)
    stage_gates = geometry.stage_gates()
    for first, final in stage_gates:
        box(cell, layout, "GatPoly", geometry.gate(first)[0], bar[0], geometry.gate(final)[1], bar[1])

    # contact columns; the NAND's series node joins its two halves under the drain column
    enclosure = RULES["Cnt.c"]
    n_strips = {}
    for index in range(last + 1):
        if index != 2:
            n_strips[index] = contact_column(cell, layout, column(index), n_bottom + enclosure,
                                             n_top - enclosure - margin)
    mid = (n_strips[1][0], n_strips[1][1], n_strips[3][2], snap(n_strips[1][1] + 0.28))
    box(cell, layout, "Metal1", *mid)
    n_strips[2] = contact_column(cell, layout, column(2), mid[3] + RULES["M1.b"] + RULES["M1.c1"],
                                 n_top - enclosure - margin)
    p_strips = {}
    for index in range(last + 1):
        top = nand_top if index <= nand else p_top
        p_strips[index] = contact_column(cell, layout, column(index), p_bottom + enclosure + margin,
                                         top - enclosure)

    # sources to the rails
    n_sources = [0] + list(range(nand, last + 1, 2))
    for index in n_sources:
        x1, y1, x2, _ = n_strips[index]
        box(cell, layout, "Metal1", x1, 0.3, x2, y1 + 0.1)
    for index in range(0, last + 1, 2):
        x1, _, x2, y2 = p_strips[index]
        box(cell, layout, "Metal1", x1, y2 - 0.1, x2, vdd_rail[0] + 0.3)

    # LO: a poly bridge over the two middle gates, EN: contacts on the two outer gates, both
    # with Metal1 lines out to the left edge
    band_bottom = n_top
    gates = [snap(sum(geometry.gate(index)) / 2) for index in range(nand)]
    lo_y = snap(band_bottom + RULES["Cnt.e"] + 0.04 + RULES["Cnt.a"] / 2)
    en_y = snap(p_bottom - RULES["Cnt.e"] - 0.05 - RULES["Cnt.a"] / 2)
    pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    box(cell, layout, "GatPoly", geometry.gate(1)[0], lo_y - pad, geometry.gate(2)[1], lo_y + pad)
    lo_line = _gate_contact(cell, layout, column(2), lo_y, line_to=0)
    _gate_contact(cell, layout, gates[0], en_y)
    en_line = _gate_contact(cell, layout, gates[3], en_y, line_to=0)
    pin(cell, layout, "Metal1", "LO", 0, lo_line.bottom * tech.DBU, 0.4, lo_line.top * tech.DBU)
    pin(cell, layout, "Metal1", "EN", 0, en_line.bottom * tech.DBU, 0.4, en_line.top * tech.DBU)

    # bar contacts, one column in from each bar's left end
    bar_y = snap((bar[0] + bar[1]) / 2)
    inputs = [column(first + 1) for first, _ in stage_gates]
    # the pad is 0.03 um taller than the via's end caps need, for M1.d
    m1_half = snap(VIA / 2 + RULES["V1.c1"])
    for x in inputs:
        _gate_contact(cell, layout, x, bar_y)
        box(cell, layout, "Metal1", x - m1_half, bar_y - m1_half - 0.015, x + m1_half, bar_y + m1_half + 0.015)
        _via1(cell, layout, x, bar_y)
        _m2_bar(cell, layout, x, x, bar_y)

    # drive: the NMOS drain climbs on Metal2 to the PMOS drains' bar and steps across the band
    # to the first bar
    n_y = snap(n_bottom + geometry.n_joint)
    p_y = snap(p_bottom + geometry.p_joint)
    _via1(cell, layout, column(2), n_y)
    _m2_bar(cell, layout, column(2), column(2), n_y)
    for index in (1, 3):
        _via1(cell, layout, column(index), p_y)
    _m2_bar(cell, layout, column(1), column(3), p_y)
    _m2_riser(cell, layout, column(2), n_y, p_y)
    _m2_bar(cell, layout, column(2), inputs[0], bar_y)

    # inverters: drains joined on Metal2 in both rows and up a riser at the last drain, or one
    # column further where that drain holds the bar contact; OUT joins at the landing's height
    for stage, (first, final) in enumerate(stage_gates):
        drains = list(range(first + 1, final + 2, 2))
        riser = drains[-1] if column(drains[-1]) != inputs[stage] else drains[-1] + 1
        output = stage == len(stage_gates) - 1
        upper = geometry.out_y if output else p_y
        for index in drains:
            _via1(cell, layout, column(index), n_y)
            _via1(cell, layout, column(index), upper)
        _m2_bar(cell, layout, column(drains[0]), column(riser), n_y)
        shape = _m2_bar(cell, layout, column(drains[0]), column(riser), upper)
        _m2_riser(cell, layout, column(riser), n_y, upper)
        if output:
            pin(cell, layout, "Metal2", "OUT", shape.left * tech.DBU, shape.bottom * tech.DBU,
                shape.right * tech.DBU, shape.top * tech.DBU)
        else:
            _m2_bar(cell, layout, column(riser), inputs[stage + 1], bar_y)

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
