"""Picture of a drawn cell

Renders a cell's GDS to a PNG with the kit's layer colours, for the layout
guide:

    python -m nitsize.layout.picture build/gds/ldo_ea.gds doc/ldo_ea.png [--width 1600]

The picture shows every layer of the kit's layer properties, the whole cell
zoomed to fit, with the subcells expanded.
"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from nitsize import config
from nitsize.layout.kit import LayoutError

# Kit file with the layer colours
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


# Render one cell
def render(gds, png, width=1600, height=None):
    """Write a PNG of the top cell of GDS, width by height pixels (height follows the cell's shape)."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise LayoutError(f"{gds}: no such GDS file")
    properties = Path(config.pdk_root()) / config.KIT / LAYER_PROPERTIES
    if not properties.is_file():
        raise LayoutError(f"{properties}: the kit's layer properties are missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        raise LayoutError(f"{gds}: the top cell is empty")
    if height is None:
        height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nitsize.layout.picture", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    arguments = parser.parse_args(argv)
    try:
        path = render(arguments.gds, arguments.png, arguments.width)
    except (LayoutError, config.ConfigError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
