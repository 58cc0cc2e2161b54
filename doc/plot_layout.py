# Sentank layout plots

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown, in the kit's colours
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0),
         (8, 25), (10, 25), (126, 25)}


def plot(cell):
    # The image is generated from the GDS; it is never edited by hand.
    source = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    output = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    print(f"reading {os.path.relpath(source, ROOT)}")
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # hide every layer not listed
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = node.source_layer, node.source_datatype
        visible = source in SHOWN
        if node.visible != visible:
            node.visible = visible
            view.set_layer_properties(layers, node)
        layers.next()

    view.zoom_fit()
    view.save_image(output, 900, 800)
    print(f"wrote {os.path.relpath(output, ROOT)}, {os.path.getsize(output) // 1024} kB")


def main():
    # plot each cell named, the core by default
    for cell in sys.argv[1:] or ["sentank_core"]:
        plot(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
