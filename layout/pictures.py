"""Layout pictures for the documentation"""

import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = (900, 600)


def picture(gds, png, layer_properties):
    if not os.path.isfile(gds):
        raise FileNotFoundError("no layout %s; run make layout first" % gds)
    layout = kdb.Layout()
    layout.read(gds)
    if len(layout.top_cells()) != 1:
        raise ValueError("%s has %d top cells, not one" % (gds, len(layout.top_cells())))
    top = layout.top_cells()[0]
    box = top.dbbox()

    # Draw every level of the hierarchy, fitted to the cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *SIZE)
    print("%s: %s, %.1f um x %.1f um" % (png, top.name, box.width(), box.height()), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw each GDS file as a PNG picture.")
    parser.add_argument("pairs", nargs="+", metavar="GDS=PNG")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_properties = os.path.join(pdk_root, LAYER_PROPERTIES)
    if not os.path.isfile(layer_properties):
        print("error: no layer properties %s" % layer_properties, file=sys.stderr)
        return 1
    for pair in arguments.pairs:
        gds, _, png = pair.partition("=")
        if not png:
            print("error: %r is not GDS=PNG" % pair, file=sys.stderr)
            return 1
        try:
            picture(gds, png, layer_properties)
        except (OSError, RuntimeError, ValueError) as error:
            print("error: %s" % error, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
