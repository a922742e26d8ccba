# ==============================================================================
# plot.py    PNG view of a drawn cell
# ==============================================================================

import argparse
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Layers shown
# ------------------------------------------------------------------------------
# Implants, markers and labels are hidden, so that the devices, wells and
# wiring stay readable at a few hundred pixels.

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", nargs="?", default="integ1")
    parser.add_argument("--size", type=int, default=900)
    parser.add_argument("--out")
    args = parser.parse_args()
    gds = os.path.join(ROOT, "build", "gds", args.cell + ".gds")
    out = args.out or os.path.join(ROOT, "doc", args.cell + "_layout.png")

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                       "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    os.makedirs(os.path.dirname(out), exist_ok=True)
    view.save_image(out, args.size, args.size)
    print(f"{out}: {os.path.getsize(out) // 1024} kB")


if __name__ == "__main__":
    main()
