import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build/flow/results/sky130hd/hq_ladder/base/6_final.gds"
IMAGE = pathlib.Path(__file__).resolve().parent / "hq_ladder_layout.png"
COLOURS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not LAYOUT.is_file():
        raise SystemExit(f"{LAYOUT} is missing: run make flow first")
    if not COLOURS.is_file():
        raise SystemExit(f"{COLOURS} is missing: PDK_ROOT must hold the SKY130 kit")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(IMAGE), 480, 480)
    print(f"wrote {IMAGE.relative_to(ROOT)}, {IMAGE.stat().st_size // 1024} kB")


main()
