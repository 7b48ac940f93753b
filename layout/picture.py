# doc/CELL.png from build/gds/CELL.gds: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["madtrim_pair", "madtrim_load", "madtrim_shift", "madtrim_mirror", "madtrim_startup", "madtrim_pd", "madtrim"]
PIXELS = 800


class PictureError(Exception):
    """Raised rather than SystemExit, which klayout -zz ends with status 0 and no message."""


def main():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for name in CELLS:
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise PictureError(f"{gds} is missing; run make layout first")
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(properties))
        view.max_hier()
        view.zoom_fit()
        box = view.box()
        height = round(PIXELS * box.height() / box.width())
        png = ROOT / "doc" / f"{name}.png"
        view.save_image(str(png), PIXELS, height)
        print(png)


main()
