import os
import sys

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay


def picture(gds, png, size=1200):
    """A picture of a layout with the kit's layer colours."""
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(props)
    view.zoom_fit()
    view.save_image(png, size, size)


if "gds" in globals() and "png" in globals():
    # klayout -zz -r this file -rd gds=... -rd png=...
    picture(globals()["gds"], globals()["png"])
elif __name__ == "__main__":
    picture(*sys.argv[1:3])
