# ============================================================================
# layouts.py    Layout plots of the drawn cells from the built GDS
# ============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# cell and image size in pixels
CELLS = {
    "comparator": (1800, 320),
    "cdac_array": (900, 880),
}


def plot(cell, width, height):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    for path in (gds, LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"{path}: missing (the GDS comes from make layout)")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    image = ROOT / "doc" / "plots" / f"{cell}_layout.png"
    view.save_image(str(image), width, height)
    print(f"wrote {image}")


def main():
    for cell, (width, height) in CELLS.items():
        plot(cell, width, height)


if __name__ == "__main__":
    main()
