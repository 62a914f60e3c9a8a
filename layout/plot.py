import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800  # pixels
MARGIN = 0.04  # of the block's size, on each side


def layer_properties():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "sg13g2.lyp")
    return path if os.path.isfile(path) else None


def plot(gds, png):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise ValueError(f"{gds} holds no single drawn top cell")
    box = tops[0].dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    view.max_hier()

    # Hide the device markers and the PCells' own names, so the metal and the pins stay readable.
    hidden = {(51, 0), (40, 0), (63, 0)}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        iterator.next()

    margin = MARGIN * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    height = max(1, round(WIDTH * target.height() / target.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, target, False)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        return 2
    try:
        plot(*arguments)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
