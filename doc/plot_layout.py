"""Draws a built layout (the sampler or the clock driver) as a small PNG for the documents."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/reith_sampler.gds")
    parser.add_argument("png", nargs="?", default="doc/figures/reith_sampler.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} not found, run make layout first")
    layers = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
