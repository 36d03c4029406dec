"""Draw a GDS file as a PNG with the kit's layer colours.

    klayout -zz -r layout/plot.py -rd gds=build/layout/ft_caparray.gds -rd png=doc/plots/ft_caparray_layout.png
"""

import os
import sys

import klayout.db as db  # noqa: F401
import klayout.lay as lay


def main():
    source = globals().get("gds")
    target = globals().get("png")
    if not source or not target:
        print("plot.py: give -rd gds=FILE -rd png=FILE", file=sys.stderr)
        sys.exit(2)
    if not os.path.isfile(source):
        print(f"plot.py: no layout {source}", file=sys.stderr)
        sys.exit(1)

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(target, 900, 600)
    print(f"plot.py: wrote {target}")


main()
