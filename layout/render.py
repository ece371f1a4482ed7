import argparse
import os
from pathlib import Path

import klayout.lay as lay

# wells, diffusion, poly, resistor marker, li, metals, vias and MIM
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/lna_core.gds")
    parser.add_argument("--out", default="doc/lna_core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    frame = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(frame)
    view.save_image(args.out, args.width, round(args.width * frame.height() / frame.width()))


if __name__ == "__main__":
    main()
