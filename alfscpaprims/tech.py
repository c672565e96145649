"""IHP SG13G2 layer numbers and the rule values the primitives use."""

import os
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 0.005


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"kit {KIT} not found under {root}")
    return path


# (layer, datatype) from the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "prBoundary": (189, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
    ("TopMetal1", "TopMetal2"): "TopVia2",
}

# rule values in um, named as in the kit's DRC deck
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g2": 0.09,
    "pSD.a": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "pSD.k": 0.25,
    "NW.a": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.e": 0.24,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "TV2.a": 0.90,
    "TV2.b": 1.06,
    "TV2.c": 0.50,
    "TV2.d": 0.50,
    "TM2.a": 2.00,
    "TM2.b": 2.00,
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
    "LU.b": 20.0,
}

# Vmim pitch of the kit's own cap_cmim drawing; Magic also wants Via4 this far from a MIM
VMIM_SPACE = 0.84
VIA4_TO_MIM = 0.81


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def flat_region(layout, cell, name):
    """All shapes of a named layer in a cell and its subcells, flattened; empty if absent."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def write_cell(path, draw, name):
    """Draw one cell into a new layout and write the layout as GDS; returns the cell."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = draw(layout, name)
    layout.write(str(path))
    return cell


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    """um to database units."""
    return int(round(value / DBU))
