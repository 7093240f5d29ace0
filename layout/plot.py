# Generates doc/layout_ota.png, doc/layout_ota_agc.png and doc/layout_trim_array.png from build/gds.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1200


def plot(cell):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(str(ROOT / "doc" / f"layout_{cell}.png"), WIDTH, height)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["ota", "ota_agc", "trim_array"]:
        plot(name)
