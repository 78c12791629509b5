# Picture of the drawn leaves
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LEAVES = ["ptat_core", "ptat_res", "ota", "dac", "comparator", "startup", "bias", "calsw"]
GAP = 12.0
NAME_LAYER = (71, 20)
NAME_HEIGHT = 8.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    parser.add_argument("--layouts", default=str(ROOT / "build/layout"))
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--cells", nargs="+", default=LEAVES)
    args = parser.parse_args()

    # copy every leaf into one layout, side by side at true scale, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    names = db.TextGenerator.default_generator()
    name_layer = layout.layer(*NAME_LAYER)
    x = 0.0
    for leaf in args.cells:
        path = Path(args.layouts) / f"{leaf}.gds"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(leaf)
        cell.copy_tree(source.cell(leaf))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))

        # write the cell's name under it
        text = names.text(leaf, layout.dbu, 1.0)
        text = names.text(leaf, layout.dbu, NAME_HEIGHT / (text.bbox().height() * layout.dbu))
        top.shapes(name_layer).insert(text.moved(round(x / layout.dbu), round(-2.0 * NAME_HEIGHT / layout.dbu)))
        print(f"{leaf}: {box.width():.1f} x {box.height():.1f} um at x = {x:.1f} um", flush=True)
        x += max(box.width(), text.bbox().width() * layout.dbu) + GAP

    # draw the picture with the kit's layer colours
    path = ROOT / "build/layout/leaves.gds"
    layout.write(str(path))
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.active_cellview().cell = view.active_cellview().layout().cell("leaves")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}, {args.width} x {height} px")


if __name__ == "__main__":
    main()
