import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ["kr_pnp_array", "kr_res_array", "kr_core_mirror", "kr_trim_dac", "kr_amp"]
HIDDEN = {(235, 4), (236, 0), (81, 4), (82, 44), (66, 13)}  # boundaries and marker layers


def render(gds, png, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main():
    parser = argparse.ArgumentParser(description="Picture of each drawn block from its GDS.")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img")
    parser.add_argument("--size", type=int, default=600)
    arguments = parser.parse_args()
    for cell in arguments.cells:
        gds = arguments.gds / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"{gds} is missing; run make layout")
        png = (arguments.out / f"{cell}.png").resolve()
        render(gds, png, arguments.size)
        if not png.is_file():
            sys.exit(f"{png} was not written")
        print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
