# POR layout picture for doc/por.md
#
# Usage: python3 layout/por_view.py LAYOUT.gds OUT.png
# LAYOUT.gds is the GDS that signoff writes from build/layout/por.mag
# (build/signoff/por/cells/por/layout.gds after signoff run).

import sys

import klayout.lay as lay

# Activ, GatPoly, Metal1 to Metal5, NWell, MIM, TopMetal1, PolyRes
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (36, 0), (126, 0), (128, 0)}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: por_view.py LAYOUT.gds OUT.png")
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.max_hier()
    view.zoom_fit()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.save_image(argv[2], 1200, 1050)
    print(f"por_view: wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
