"""Layout rule check on drawn GDS: dummy rings around unit arrays and the substrate guard ring."""

import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from . import tech

VSS = "VSS"
RING_DEVICE_LAYERS = ("GatPoly", "MIM", "NWell")


class CheckError(Exception):
    """An input the check cannot judge; always reported as a failure."""


# flat connectivity

class Nets:
    """Nets of one cell, flattened, with the set of labels found on each net."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}
        for name in tech.LAYERS:
            if name.endswith(".pin") or name.endswith(".text"):
                continue
            self.regions[name] = tech.flat_region(layout, cell, name)
        self.regions["Diffusion"] = self.regions["Activ"] - self.regions["GatPoly"]

        conductors = ["Diffusion", "GatPoly", "Cont", "MIM", "Vmim"] + tech.METALS + list(tech.VIAS.values())
        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        for name in conductors:
            self.extractor.register(self.regions[name], name)
            self.extractor.connect(self.regions[name])

        self._join("Diffusion", "Cont")
        self._join("GatPoly", "Cont")
        self._join("Cont", "Metal1")
        for (lower, upper), via in tech.VIAS.items():
            self._join(lower, via)
            self._join(via, upper)

        # Vmim joins the MIM itself to TopMetal1. MIM and Metal5 are the two plates, so they stay apart.
        self._join("MIM", "Vmim")
        self._join("Vmim", "TopMetal1")

        self.extractor.extract_netlist()
        self.labels = {}
        for metal in tech.METALS:
            for suffix in (".pin", ".text"):
                self._collect_labels(metal, metal + suffix)

    def _join(self, first, second):
        self.extractor.connect(self.regions[first], self.regions[second])

    def _collect_labels(self, metal, label_layer):
        number, datatype = tech.LAYERS[label_layer]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                key = self.net_at(metal, db.Point(text.x, text.y))
                if key is not None:
                    self.labels.setdefault(key, set()).add(text.string)
            shapes.next()

    def net_at(self, layer_name, point):
        net = self.extractor.probe_net(self.regions[layer_name], point)
        if net is None:
            return None
        return net.cluster_id

    def labels_of(self, key):
        return frozenset(self.labels.get(key, ()))

    def is_vss(self, key):
        return key is not None and self.labels_of(key) == {VSS}

    def describe(self, key, layer_name):
        if key is None:
            return f"no {layer_name}"
        labels = self.labels_of(key)
        if not labels:
            return "an unlabelled net"
        return "net " + ",".join(sorted(labels))


# unit arrays

PITCH_CANDIDATES = 4


def _common_steps(pairs, axis):
    """The most common neighbour steps along one axis, most common first, ties to the smaller."""
    counts = Counter(b[axis] - a[axis] for a, b in pairs)
    ranked = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
    return [step for step, _ in ranked[:PITCH_CANDIDATES]] or [None]


def _lines(corners, axis):
    """Pairs of consecutive corners along rows (axis 0) or columns (axis 1)."""
    other = 1 - axis
    groups = {}
    for corner in corners:
        groups.setdefault(corner[other], []).append(corner)
    pairs = []
    for members in groups.values():
        members.sort(key=lambda corner: corner[axis])
        pairs.extend(zip(members, members[1:]))
    return pairs


def _groups(pool, row_pairs, column_pairs, pitch_x, pitch_y):
    parent = {corner: corner for corner in pool}

    def root(corner):
        while parent[corner] != corner:
            parent[corner] = parent[parent[corner]]
            corner = parent[corner]
        return corner

    for a, b in row_pairs:
        if b[0] - a[0] == pitch_x:
            parent[root(a)] = root(b)
    for a, b in column_pairs:
        if b[1] - a[1] == pitch_y:
            parent[root(a)] = root(b)

    groups = {}
    for corner in pool:
        groups.setdefault(root(corner), set()).add(corner)
    return groups.values()


def group_arrays(corners):
    """Split the lower-left corners of equal units into arrays, each on one regular grid.

    Returns (corners, pitch_x, pitch_y) per array, a pitch None where the array has a single
    column or row. We try the few most common neighbour steps as pitches, peel off the largest
    group that one pitch pair joins, and start over on the rest. Arrays with other pitches, or
    off each other's grid, so end up apart, while a missing unit does not split an array."""
    pool = set(corners)
    arrays = []
    while pool:
        row_pairs = _lines(pool, 0)
        column_pairs = _lines(pool, 1)
        best = None
        for pitch_x in _common_steps(row_pairs, 0):
            for pitch_y in _common_steps(column_pairs, 1):
                for group in _groups(pool, row_pairs, column_pairs, pitch_x, pitch_y):
                    low = min(group, key=lambda corner: (corner[1], corner[0]))
                    rank = (len(group), -low[1], -low[0])
                    if best is None or rank > best[0]:
                        best = (rank, group, pitch_x, pitch_y)

        _, group, pitch_x, pitch_y = best
        single_column = len({corner[0] for corner in group}) == 1
        single_row = len({corner[1] for corner in group}) == 1
        arrays.append((group, None if single_column else pitch_x, None if single_row else pitch_y))
        pool -= group

    arrays.sort(key=lambda array: (min(c[1] for c in array[0]), min(c[0] for c in array[0])))
    return arrays


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def array_findings(nets):
    layout = nets.layout
    dbu = layout.dbu
    findings = []

    units = {}
    for polygon in nets.regions["MIM"].merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            findings.append(f"MIM at ({_um(box.left, dbu)}, {_um(box.bottom, dbu)}) um is not a rectangle")
            continue
        units.setdefault((box.width(), box.height()), []).append((box.left, box.bottom))

    for (width, height), corners in sorted(units.items()):
        for members, pitch_x, pitch_y in group_arrays(corners):
            findings.extend(_judge_array(nets, width, height, members, pitch_x, pitch_y))
    return findings


def _judge_array(nets, width, height, members, pitch_x, pitch_y):
    dbu = nets.layout.dbu
    left = min(corner[0] for corner in members)
    bottom = min(corner[1] for corner in members)
    columns = 1 if pitch_x is None else (max(c[0] for c in members) - left) // pitch_x + 1
    rows = 1 if pitch_y is None else (max(c[1] for c in members) - bottom) // pitch_y + 1
    name = (f"array at ({_um(left, dbu)}, {_um(bottom, dbu)}) um, {columns} x {rows} units "
            f"of {_um(width, dbu)} x {_um(height, dbu)} um")

    if len(members) == 1:
        return [f"{name}: lone unit without a dummy ring"]

    findings = []
    if columns < 3 or rows < 3:
        findings.append(f"{name}: no inner unit inside the dummy ring")

    for row in range(rows):
        for column in range(columns):
            x = left + column * (pitch_x or 0)
            y = bottom + row * (pitch_y or 0)
            on_ring = column in (0, columns - 1) or row in (0, rows - 1)
            where = f"{'ring' if on_ring else 'inner'} position column {column} row {row}"
            if (x, y) not in members:
                findings.append(f"{name}: {where} has no unit")
                continue
            if not on_ring:
                continue
            centre = db.Point(x + width // 2, y + height // 2)
            bottom_net = nets.net_at("Metal5", centre)
            top_net = nets.net_at("MIM", centre)
            if nets.is_vss(bottom_net) and nets.is_vss(top_net):
                continue
            findings.append(f"{name}: {where} is not a dummy on {VSS} "
                            f"(bottom plate on {nets.describe(bottom_net, 'Metal5')}, "
                            f"top plate on {nets.describe(top_net, 'MIM')})")
    return findings


# guard ring

def _hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def _inside(region):
    """Area enclosed by the holes of a region's polygons."""
    filled = db.Region()
    for polygon in region.each():
        filled.insert(_hull(polygon))
    return filled - region


def _extent(region, dbu):
    box = region.bbox()
    return (f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)}) to "
            f"({_um(box.right, dbu)}, {_um(box.top, dbu)}) um")


def guard_ring_findings(nets):
    regions = nets.regions
    dbu = nets.layout.dbu
    tap = (regions["Activ"] & regions["pSD"]).merged()
    if tap.is_empty():
        return ["no guard ring (no Activ under pSD)"]

    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not rings:
        return [f"guard ring is not closed (no Activ and pSD polygon with a hole, extent {_extent(tap, dbu)})"]

    ring = db.Region(max(rings, key=lambda polygon: _hull(polygon).area()))
    inside = _inside(ring)
    findings = []

    devices = {"Activ": regions["Activ"] - ring}
    for name in RING_DEVICE_LAYERS:
        devices[name] = regions[name]
    for name, region in devices.items():
        outside = (region - inside).merged()
        if not outside.is_empty():
            findings.append(f"{outside.count()} {name} shape(s) outside the guard ring, "
                            f"extent {_extent(outside, dbu)}")

    covered = (regions["Metal1"] & ring).merged()
    if not (inside - _inside(covered)).is_empty():
        findings.append("Metal1 over the guard ring is not closed")

    contacts = regions["Cont"].inside(covered)
    if contacts.is_empty():
        findings.append("guard ring has no contacts to Metal1")
        return findings

    key = nets.net_at("Diffusion", next(contacts.each()).bbox().center())
    if not nets.is_vss(key):
        findings.append(f"guard ring is on {nets.describe(key, 'net')}, not {VSS}")
    return findings


# files and cells

def check_cell(layout, cell, require_array=False):
    if cell.bbox().empty():
        raise CheckError(f"cell {cell.name} is empty")
    nets = Nets(layout, cell)
    if require_array and nets.regions["MIM"].is_empty():
        raise CheckError(f"cell {cell.name} has no MIM unit")
    return array_findings(nets) + guard_ring_findings(nets)


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read layout: {str(error).strip()}") from error
    if layout.cells() == 0:
        raise CheckError("layout holds no cells")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def check_file(path, cell_name=None, require_array=False):
    """Findings for one file, each a printable line; an empty list is a pass."""
    try:
        layout, cell = load(path, cell_name)
    except CheckError as error:
        return [f"{path}: {error}"]

    where = f"{path}:{cell.name}"
    try:
        findings = check_cell(layout, cell, require_array)
    except CheckError as error:
        return [f"{where}: {error}"]
    except Exception as error:
        # A crash inside the check is reported as a finding, so the run can never end in a pass.
        return [f"{where}: check failed to run: {type(error).__name__}: {error}"]
    return [f"{where}: {finding}" for finding in findings]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfscpaprims.checks",
                                     description="Dummy ring and guard ring check on drawn layout.")
    parser.add_argument("gds", nargs="+", help="layout files, each judged on its top cell")
    parser.add_argument("--cell", help="cell to judge instead of the top cell")
    parser.add_argument("--require-array", action="store_true",
                        help="fail a cell that holds no MIM unit")
    arguments = parser.parse_args(argv)

    findings = []
    for path in arguments.gds:
        findings.extend(check_file(path, arguments.cell, arguments.require_array))

    for finding in findings:
        print(finding)
    if findings:
        print(f"check-layout: FAIL ({len(findings)} findings)")
        return 1
    print(f"check-layout: PASS ({len(arguments.gds)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
