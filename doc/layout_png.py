"""Renders GDS_FOLDER/{cell}.gds to OUT_FOLDER/layout_{cell}.png with the kit's layer colours; the PNGs are generated files."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ("comparator", "mirror", "switches")
WIDTH = 1200


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for cell in CELLS:
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(str(folder / f"{cell}.gds"), True)
        view.load_layer_props(str(colours))
        view.max_hier()
        box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
        height = round(WIDTH * box.height() / box.width())
        view.resize(WIDTH, height)
        view.zoom_box(box)
        view.save_image(str(out / f"layout_{cell}.png"), WIDTH, height)
        print(f"wrote {out / f'layout_{cell}.png'}")


if __name__ == "__main__":
    main()
