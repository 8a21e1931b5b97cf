# ------------------------------------------------------------------------------
# floorplan.py   Picture of a built layout for the datasheet
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from raptil.kits import get_kit

# Fill colour of each drawn layer, lower layers first
COLOURS = {
    "nwell": 0x4a6a4a,
    "diff":  0x00b000,
    "tap":   0xc08000,
    "poly":  0xd02020,
    "li":    0x8080ff,
    "met1":  0x3050ff,
    "met2":  0xd000d0,
    "met3":  0x00c0c0,
    "capm":  0x806020,
    "met4":  0x909090,
    "met5":  0xb0b040,
}


def render(gds, png, kit, width=1400, height=1300):
    import klayout.lay as lay

    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS file")
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.max_hier()
    shown = {kit.LAYERS[name]: colour for name, colour in COLOURS.items() if name in kit.LAYERS}
    item = view.begin_layers()
    while not item.at_end():
        props = item.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in shown
        if key in shown:
            props.fill_color = shown[key]
            props.frame_color = shown[key]
        view.set_layer_properties(item, props)
        item.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m raptil.floorplan GDS PNG", file=sys.stderr)
        return 2
    try:
        render(argv[0], argv[1], get_kit("sky130"))
    except FileNotFoundError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
