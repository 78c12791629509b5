"""Picture of the routed SAR controller"""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/work/results/sky130hd/sar_fsm/base/6_final.gds"
PNG = ROOT / "doc/sar_fsm_routed.png"

# Wells, diffusion and poly show the cells, the rest the routing
SHOWN = {
    (64, 20), (65, 20), (66, 20),
    (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
    (68, 44), (69, 44), (70, 44), (71, 44),
    (235, 4),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("png", nargs="?", default=str(PNG))
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set")
    if not Path(args.gds).is_file():
        sys.exit(f"no layout at {args.gds}; run bench/flow.py first")

    # Load the block with the flow's own layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(Path(flow_home) / "platforms/sky130hd/sky130hd.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Hide implants, markers and labels
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()

    cellview = view.active_cellview()
    cellview.cell = cellview.layout().top_cell()
    view.max_hier()
    view.zoom_fit()

    box = cellview.cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    size = Path(args.png).stat().st_size
    print(f"wrote {args.png}, {args.width} x {height} px, {size / 1000:.0f} kB, "
          f"die {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
