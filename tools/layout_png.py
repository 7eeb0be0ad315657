"""Picture of a layout for the docs: layout_png.py IN.gds OUT.png (KLayout's Python module)."""
import os
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.zoom_fit()
    tmp = png + ".tmp.png"
    view.save_image(tmp, 1600, 700)
    os.replace(tmp, png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
