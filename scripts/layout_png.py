# Generated doc/plots/delay_line_layout.png from the delay line's GDS (make layout-plot).
# ----------------------------------------------------------------------------
# layout_png.py   Picture of the drawn delay line
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/delay_line.gds"
PNG = ROOT / "doc/plots/delay_line_layout.png"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

WIDTH_PX = 1600
HEIGHT_PX = 560
MAX_BYTES = 200_000


def main() -> int:
    if not GDS.is_file():
        print(f"error: {GDS} is missing; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH_PX, HEIGHT_PX)

    size = PNG.stat().st_size
    if size > MAX_BYTES:
        print(f"error: {PNG} is {size} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"wrote {PNG} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
