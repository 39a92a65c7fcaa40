# Generates doc/plots/flow_layout.png from the routed logic's GDS (make flow-plot).
# ----------------------------------------------------------------------------
# flow_layout_png.py   Picture of the routed control logic
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE_PX = 900
MAX_BYTES = 150_000

# Routing layers met1 to met5 (GDS layer, datatype 20)
ROUTING_LAYERS = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: flow_layout_png.py FINAL_GDS PNG", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"error: {gds} is missing; run make flow first", file=sys.stderr)
        return 1
    layer_properties = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/sky130hd.lyp"
    if not layer_properties.is_file():
        print(f"error: {layer_properties} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in ROUTING_LAYERS
    for name, value in (("text-visible", "false"), ("inst-visible", "false"),
                        ("grid-visible", "false"), ("background-color", "#ffffff")):
        view.set_config(name, value)
    view.min_hier_levels = 0
    view.max_hier_levels = 1
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE_PX, SIZE_PX)

    size = png.stat().st_size
    if size > MAX_BYTES:
        print(f"error: {png} is {size} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"wrote {png} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
