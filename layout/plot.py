"""PNG of the drawn ring_core, in the kit's KLayout colours."""

import os
import sys

import klayout.lay as lay

WIDTH = 1000
HEIGHT = 400


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    size = os.path.getsize(png)
    if size > 60_000:
        sys.exit(f"{png}: {size} bytes, over the 60 kB a committed plot may take")
    print(f"{png}: {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
