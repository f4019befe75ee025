import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SIZE = 480


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)


def main(source, target, blocks):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for block in blocks:
        gds = Path(source) / f"{block}.gds"
        if not gds.is_file():
            sys.exit(f"{gds} is missing")
        draw(gds, target / f"{block}.png")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: picture.py GDS_FOLDER PNG_FOLDER BLOCK...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
