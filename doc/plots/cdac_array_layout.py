# ============================================================================
# cdac_array_layout.py    Capacitor array layout plot from the built GDS
# ============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "cdac_array.gds"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PLOT = ROOT / "doc" / "plots" / "cdac_array_layout.png"


def main():
    for path in (GDS, LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"{path}: missing (the GDS comes from make layout)")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PLOT), 900, 880)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
