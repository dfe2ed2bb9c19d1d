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
    parser.add_argument("--width", type=int, default=800, help="pixels along the longer side")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = arguments.width / max(box.width(), box.height(), 1e-9)
    width, height = max(100, int(box.width() * scale)), max(100, int(box.height() * scale))
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.png, width, height)


if __name__ == "__main__":
    main()
