#!/usr/bin/env python3
"""Layout picture for the documents"""

import os
import sys

import klayout.lay as lay

HIDDEN = {(63, 0)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    source, picture = sys.argv[1:]
    if not os.path.isfile(source):
        raise SystemExit(f"plot_layout: {source} is missing")

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    # hide the PCells' own text
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 640, 900)
    print(f"plot_layout: wrote {picture}", flush=True)


if __name__ == "__main__":
    main()
