# Latch bank layout plot

import os
import sys

import pya

GDS = os.environ.get("LAYOUT_GDS", "build/layout/latch_bank.gds")
PNG = os.environ.get("LAYOUT_PNG", "doc/latch_bank_layout.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Show the devices and the five metals, without fills, markers and text
SHOWN = {1, 5, 6, 8, 10, 19, 29, 30, 49, 50, 66, 67, 128}


def main():
    print("render: reading %s" % GDS)
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_layer in SHOWN
        layers.next()
    view.zoom_fit()
    view.save_image(PNG, 1100, 760)
    print("render: wrote %s" % PNG)


try:
    main()
except Exception as error:
    print("render: %s: %s" % (type(error).__name__, error), file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)
