"""LEF abstract of a drawn cell, with its labelled pin shapes as pins and the rest of its metal as obstructions."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech
from .checks import CheckError, load

# tech.METALS already carries the kit's LEF layer names, bottom up
METALS = tech.METALS
USES = {"VSS": "GROUND", "VDD": "POWER"}

# Obstruction rectangles over all layers, at about 45 bytes each. Past this count the busiest
# layers are written as their bounding box one by one, so the file stays under about 200 kB.
OBS_LIMIT = 3000

# printable ASCII without space, quote, hash and semicolon
NAME = re.compile(r"[!$-:<-~]+")


class LefError(Exception):
    """A layout that cannot be abstracted; always a failure."""


@dataclass(frozen=True)
class Label:
    name: str
    metal: str
    point: db.Point


def _microns(value, dbu):
    text = f"{value * dbu:.3f}"
    return "0.000" if text == "-0.000" else text


def _at(point, dbu):
    return f"({_microns(point.x, dbu)}, {_microns(point.y, dbu)}) um"


def natural_key(name):
    """Sort key that puts A5[2] before A5[10]."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# labels and pins

def labels_of(layout, cell):
    """Port labels in the top cell; a text on a layer with no LEF name is an error."""
    purposes = {}
    for metal in METALS:
        for suffix in (".pin", ".text"):
            purposes[tech.LAYERS[metal + suffix]] = metal

    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            point = db.Point(text.x, text.y)
            metal = purposes.get((info.layer, info.datatype))
            if metal is None:
                raise LefError(f"label {text.string!r} at {_at(point, layout.dbu)} is on layer "
                               f"{info.layer}/{info.datatype}, which has no LEF layer")
            if not NAME.fullmatch(text.string):
                raise LefError(f"label {text.string!r} at {_at(point, layout.dbu)} is no valid LEF pin name")
            labels.append(Label(text.string, metal, point))

    if not labels:
        raise LefError(f"cell {cell.name} has no port label on any metal")
    return labels


def pin_regions(layout, cell, labels):
    """{pin name: {metal: Region}} from the merged pin-purpose shapes under each label."""
    dbu = layout.dbu
    pins = {}
    for metal in METALS:
        here = [label for label in labels if label.metal == metal]
        if not here:
            continue
        shapes = list(tech.flat_region(layout, cell, metal + ".pin").merged().each())
        drawn = tech.flat_region(layout, cell, metal)

        carried = {}
        for label in here:
            hits = [number for number, polygon in enumerate(shapes) if polygon.inside(label.point)]
            if not hits:
                raise LefError(f"label {label.name} at {_at(label.point, dbu)} lies on no {metal} pin shape")
            for number in hits:
                carried.setdefault(number, set()).add(label.name)

        for number, names in sorted(carried.items()):
            polygon = shapes[number]
            corner = polygon.bbox().p1
            if len(names) > 1:
                raise LefError(f"one {metal} pin shape at {_at(corner, dbu)} carries the labels "
                               + ", ".join(sorted(names, key=natural_key)))
            name = next(iter(names))
            if not (db.Region(polygon) - drawn).is_empty():
                raise LefError(f"the {metal} pin shape of {name} at {_at(corner, dbu)} "
                               f"is not covered by drawn {metal}")
            pins.setdefault(name, {}).setdefault(metal, db.Region()).insert(polygon)
    return pins


# geometry

def pieces(region):
    """Merged region as sorted (keyword, coordinates) pieces, RECT where it can and POLYGON for off-axis parts."""
    found = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if polygon.is_box():
            box = polygon.bbox()
            found.append(("RECT", (box.left, box.bottom, box.right, box.top)))
        else:
            points = []
            for point in polygon.each_point_hull():
                points.extend((point.x, point.y))
            found.append(("POLYGON", tuple(points)))
    return sorted(found, key=lambda piece: (min(piece[1][0::2]), min(piece[1][1::2]), piece))


def _whole(box):
    return ("RECT", (box.left, box.bottom, box.right, box.top))


def obstructions(layout, cell, pins, limit=OBS_LIMIT):
    """{metal: pieces} of the drawn metal outside the pin shapes.

    Once the total is past the limit, the layer with most pieces is replaced by its bounding
    box (pins included), and so on until it fits."""
    found = {}
    whole = {}
    for metal in METALS:
        drawn = tech.flat_region(layout, cell, metal)
        if drawn.is_empty():
            continue
        taken = db.Region()
        for regions in pins.values():
            if metal in regions:
                taken += regions[metal]
        rest = drawn - taken
        whole[metal] = drawn.bbox()
        if not rest.is_empty():
            found[metal] = pieces(rest)

    while sum(len(shapes) for shapes in found.values()) > limit:
        busy = [metal for metal in found if len(found[metal]) > 1]
        if not busy:
            break
        metal = max(busy, key=lambda name: (len(found[name]), -METALS.index(name)))
        found[metal] = [_whole(whole[metal])]
    return found


def _shape_line(piece, dbu, indent):
    keyword, coordinates = piece
    return f"{indent}{keyword} " + " ".join(_microns(value, dbu) for value in coordinates) + " ;"


# the abstract

def abstract(layout, cell, limit=OBS_LIMIT):
    """LEF text of one cell, with the shapes in the cell's own coordinates."""
    box = cell.bbox()
    if box.empty():
        raise LefError(f"cell {cell.name} is empty")
    if not NAME.fullmatch(cell.name):
        raise LefError(f"cell name {cell.name!r} is no valid LEF macro name")
    dbu = layout.dbu
    labels = labels_of(layout, cell)
    pins = pin_regions(layout, cell, labels)
    blocked = obstructions(layout, cell, pins, limit)

    # Shapes keep the layout's own coordinates, and ORIGIN moves the lower-left corner of the
    # bounding box to 0,0. The abstract then lines up with the GDS cell that FOREIGN names.
    lines = [
        f"# Generated by alfscpaprims.lef from the layout of {cell.name}. Do not edit, rebuild it instead.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_microns(-box.left, dbu)} {_microns(-box.bottom, dbu)} ;",
        f"  FOREIGN {cell.name} ;",
        f"  SIZE {_microns(box.width(), dbu)} BY {_microns(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]

    for name in sorted(pins, key=natural_key):
        lines += [
            f"  PIN {name}",
            "    DIRECTION INOUT ;",
            f"    USE {USES.get(name.upper(), 'SIGNAL')} ;",
            "    PORT",
        ]
        for metal in METALS:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += [_shape_line(piece, dbu, "        ") for piece in pieces(pins[name][metal])]
        lines += ["    END", f"  END {name}"]

    if blocked:
        lines.append("  OBS")
        for metal in METALS:
            if metal in blocked:
                lines.append(f"    LAYER {metal} ;")
                lines += [_shape_line(piece, dbu, "      ") for piece in blocked[metal]]
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, lef, cell_name=None, limit=OBS_LIMIT):
    """Abstract the top cell (or the named one) of a GDS file into a LEF file; returns the text."""
    try:
        layout, cell = load(gds, cell_name)
    except CheckError as error:
        raise LefError(str(error)) from error
    text = abstract(layout, cell, limit)
    path = Path(lef)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="ascii")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfscpaprims.lef",
                                     description="Write the LEF abstract of a drawn cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("lef", help="LEF file to write")
    parser.add_argument("--cell", help="cell to abstract instead of the top cell")
    arguments = parser.parse_args(argv)

    try:
        text = write_lef(arguments.gds, arguments.lef, arguments.cell)
    except LefError as error:
        print(f"lef: {arguments.gds}: {error}", file=sys.stderr)
        return 1
    pins = text.count("\n  PIN ")
    shapes = text.count(" RECT ") + text.count(" POLYGON ")
    print(f"lef: wrote {arguments.lef} ({pins} pins, {shapes} shapes, {len(text.encode())} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
