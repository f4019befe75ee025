import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SIZE = 480


def draw(gds, png, levels=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    if levels is None:
        view.max_hier()
    else:
        view.max_hier_levels = levels
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)


def main(source, target, blocks, levels=None):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for block in blocks:
        gds = Path(source) / f"{block}.gds"
        if not gds.is_file():
            sys.exit(f"{gds} is missing")
        draw(gds, target / f"{block}.png", levels)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    levels = None
    # a routed block reads better without its cells' insides
    if arguments[:1] == ["--levels"]:
        levels = int(arguments[1])
        arguments = arguments[2:]
    if len(arguments) < 3:
        sys.exit("usage: picture.py [--levels N] GDS_FOLDER PNG_FOLDER BLOCK...")
    main(arguments[0], arguments[1], arguments[2:], levels)
