# Picture of the drawn ring from its GDS, with KLayout's own renderer.
# Run as: $PYTHON_EXE doc/plots/ring_layout.py build/layout/ring.gds doc/plots/ring_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
TITLE_LAYER = (1000, 0)


def main(gds_path, png_path):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    box = top.dbbox()
    title = f"Drawn layout of the ring, {box.width():.1f} x {box.height():.1f} um"

    # title as polygons above the cell, so it scales with the picture
    text_height = box.height() * 0.06
    generator = db.TextGenerator.default_generator()
    region = generator.text(title, layout.dbu, text_height)
    bounds = region.bbox()
    x = box.left / layout.dbu
    y = (box.top + text_height) / layout.dbu
    region.move(int(x - bounds.left), int(y - bounds.bottom))
    title_index = layout.layer(*TITLE_LAYER)
    top.shapes(title_index).insert(region)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, True)
    view.max_hier()
    view.zoom_fit()

    # black text for the title; the kit layers keep KLayout's default colours
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        if properties.source_layer == TITLE_LAYER[0] and properties.source_datatype == TITLE_LAYER[1]:
            properties.fill_color = 0x000000
            properties.frame_color = 0x000000
            properties.dither_pattern = 0
            view.set_layer_properties(iterator, properties)
        iterator.next()

    full = layout.top_cell().dbbox()
    height_px = int(WIDTH_PX * full.height() / full.width()) + 20
    view.save_image(png_path, WIDTH_PX, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ring_layout.py RING_GDS OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
