#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 720


def main():
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)
    print(f"picture: {png}, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()
