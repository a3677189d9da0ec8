# ---------------------------------------------------------------------------
# render.py -- PNG of the drawn monitor core for the documents
# ---------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown, with their colours
SHOWN = {
    (64, 20): 0x40a040, (65, 20): 0x80c080, (66, 20): 0xd04040, (67, 20): 0xa0a0ff,
    (68, 20): 0x4060ff, (69, 20): 0xe0a020, (70, 20): 0x20c0c0, (89, 44): 0xc020c0,
    (71, 20): 0x806040,
}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
