"""Writes doc/plots/dac_array_layout.png from build/layout/dac_array.gds."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
LAYOUT = ROOT / "build/layout/dac_array.gds"
IMAGE = ROOT / "doc/plots/dac_array_layout.png"

# drawn layers worth seeing at this scale; the rest only clutter the picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def main():
    if not LAYOUT.is_file():
        raise SystemExit(f"{LAYOUT}: no such file, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(IMAGE), 900, 1000)


if __name__ == "__main__":
    main()
