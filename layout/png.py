import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, stipple (klayout's built-in patterns)
STYLE = [
    ((64, 20), 0xc8c8c8, 1),
    ((93, 44), 0x80c080, 9),
    ((94, 20), 0xe0a060, 9),
    ((125, 44), 0xa0a0ff, 13),
    ((65, 20), 0x00b000, 5),
    ((65, 44), 0x008080, 5),
    ((66, 20), 0xe00000, 6),
    ((95, 20), 0xff80ff, 1),
    ((66, 44), 0x000000, 0),
    ((67, 20), 0x8000ff, 10),
    ((67, 44), 0x404040, 0),
    ((68, 20), 0x2080ff, 11),
    ((68, 44), 0x202020, 0),
    ((69, 20), 0xff8000, 12),
    ((69, 44), 0x202020, 0),
    ((70, 20), 0x00c0c0, 14),
    ((66, 13), 0xffc0c0, 3),
    ((86, 20), 0xc08040, 2),
    ((70, 44), 0x202020, 0),
    ((89, 44), 0x606000, 8),
    ((71, 20), 0x80ff80, 15),
]
SIZE = 900
# labels are drawn in screen pixels to the right of their points, so the picture keeps this much room around the cell
MARGIN = 40


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (number, datatype), colour, stipple in STYLE:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/{datatype}@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = stipple
        view.insert_layer(view.end_layers(), layer)

    # labels on their metals
    for number in (67, 68, 69, 70, 71):
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/5@1"
        layer.fill_color = layer.frame_color = 0x000000
        view.insert_layer(view.end_layers(), layer)

    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    scale = (SIZE - 2 * MARGIN) / max(box.width(), box.height())
    box = box.enlarged(MARGIN / scale, MARGIN / scale)
    width = max(100, int(box.width() * scale))
    height = max(100, int(box.height() * scale))
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)


def main(source, target):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for gds in sorted(Path(source).glob("*.gds")):
        render(gds, target / f"layout_{gds.stem}.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
