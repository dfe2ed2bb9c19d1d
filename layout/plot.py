#!/usr/bin/env python3
"""Small PNG of a drawn block, with the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(arguments.width * box.height() / max(box.width(), 1e-9)))
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.png, arguments.width, min(height, 1600))


if __name__ == "__main__":
    main()
