import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layer, colour, stipple (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ((31, 0), 0xb0b0ff, 1),    # NWell
    ((1, 0), 0x00b000, 5),     # Activ
    ((5, 0), 0xd00000, 5),     # GatPoly
    ((8, 0), 0x0000ff, 5),     # Metal1
    ((10, 0), 0xff00ff, 5),    # Metal2
    ((30, 0), 0x00c0c0, 5),    # Metal3
    ((50, 0), 0xd0a000, 5),    # Metal4
    ((67, 0), 0x808080, 1),    # Metal5
    ((36, 0), 0xff8000, 5),    # MIM
    ((126, 0), 0x404040, 1),   # TopMetal1
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.max_hier()

    # drawing layers only, in the order above
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    # picture in the cell's own aspect ratio, 1200 pixels on its long side
    box = view.active_cellview().cell.dbbox()
    scale = 1200 / max(box.width(), box.height())
    view.zoom_fit()
    view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))


if __name__ == "__main__":
    main()
