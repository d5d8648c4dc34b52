"""PNG of a drawn block from its GDS"""

import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        print("usage: $PYTHON_EXE measure/layout_plot.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    source, target = arguments
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        print(f"layout_plot: cannot read {source}: {error}", file=sys.stderr)
        return 1

    # show metal1 to metal4, diffusion, poly and wells, every level of the hierarchy
    view = lay.LayoutView()
    index = view.load_layout(source, True)
    view.max_hier()
    styles = {
        (64, 20): ("#8080ff", 9), (65, 20): ("#00cc66", 5), (66, 20): ("#ff3333", 5),
        (68, 20): ("#3366ff", 7), (69, 20): ("#ff66cc", 7), (70, 20): ("#33cccc", 7),
        (71, 20): ("#999966", 7),
    }
    view.clear_layers()
    for (layer, datatype), (color, pattern) in styles.items():
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    print(f"layout_plot: writing {target}")
    view.save_image(target, 900, 900)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
