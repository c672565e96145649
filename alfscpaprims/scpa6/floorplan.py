"""Render the floorplan picture of doc/scpa6.rst from the built GDS.

python -m alfscpaprims.scpa6.floorplan build/gds/scpa6.gds doc/scpa6_floorplan.png
"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

from .. import tech

# drawn layers and their colours; the MIM and top metals are left out so that the slices,
# trees and tuners under the capacitors stay visible
SHOWN = {
    "NWell": 0x9a9a9a,
    "Activ": 0x3cb043,
    "GatPoly": 0xd02020,
    "Metal1": 0x2060ff,
    "Metal2": 0xc060ff,
    "Metal3": 0x20c0c0,
    "Metal4": 0xffa020,
}


def render(gds, png, width=1400, height=760):
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    layout = view.cellview(index).layout()
    for name, colour in SHOWN.items():
        number, datatype = tech.LAYERS[name]
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name in ("NWell", "Metal3", "Metal4") else 0
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(layout.top_cell().dbbox().enlarged(2.0, 2.0))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfscpaprims.scpa6.floorplan")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    layout = db.Layout()
    layout.read(arguments.gds)
    if len(layout.top_cells()) != 1 or layout.top_cell().name != "scpa6":
        print(f"{arguments.gds}: top cell is not scpa6", file=sys.stderr)
        return 1
    render(arguments.gds, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
