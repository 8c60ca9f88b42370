"""Layout plot"""
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
TITLE_LAYER = db.LayerInfo(10000, 0)

# sky130 drawing layers: colour, stipple (0 solid, 1 hollow, 5 and 9 light hatches) and order
LAYERS = {
    (64, 20): ("#9090d0", 1, "nwell"),
    (65, 20): ("#20a040", 5, "diff"),
    (65, 44): ("#60c060", 9, "tap"),
    (66, 20): ("#e02020", 5, "poly"),
    (66, 44): ("#303030", 0, "licon"),
    (67, 20): ("#9040c0", 9, "li1"),
    (67, 44): ("#202020", 0, "mcon"),
    (68, 20): ("#2060ff", 5, "met1"),
    (68, 44): ("#203080", 0, "via"),
    (69, 20): ("#e020e0", 9, "met2"),
    (69, 44): ("#802080", 0, "via2"),
    (70, 20): ("#00b0b0", 5, "met3"),
    (70, 44): ("#006060", 0, "via3"),
    (71, 20): ("#c08000", 9, "met4"),
    (71, 44): ("#604000", 0, "via4"),
    (72, 20): ("#808000", 5, "met5"),
}
OTHER = ["#a0a0a0", "#c08080", "#80a0c0", "#a0c080", "#c0a060"]


def parse():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", help="cell to draw, by default the only top cell")
    parser.add_argument("--title", help="title above the cell, by default its name")
    return parser.parse_args()


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"layout_plot: no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        sys.exit(f"layout_plot: {len(tops)} top cells ({names}), choose one with --cell")
    return tops[0]


def add_title(layout, cell, text):
    """A new top cell holding the drawn cell and its title above it."""
    box = cell.dbbox()
    height = max(box.width(), box.height()) * 0.04
    title = db.TextGenerator.default_generator().text(text, layout.dbu, height)
    gap = height * 0.6
    shift = db.DCplxTrans(box.left, box.top + gap).to_itrans(layout.dbu)
    plot = layout.create_cell("layout_plot_top")
    plot.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    plot.shapes(layout.layer(TITLE_LAYER)).insert(title.transformed(shift))
    return plot


def style(view):
    others = 0
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        key = (props.source_layer, props.source_datatype)
        if key == (TITLE_LAYER.layer, TITLE_LAYER.datatype):
            colour, stipple = "#000000", 0
        elif key in LAYERS:
            colour, stipple, _ = LAYERS[key]
        elif props.source_datatype in (5, 16):
            # Text and pin layers repeat the drawing, so only their outline is kept.
            colour, stipple = "#404040", 1
        else:
            colour, stipple = OTHER[others % len(OTHER)], 1
            others += 1
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        props.width = 1
        view.set_layer_properties(layers, props)
        layers.next()


def main():
    args = parse()
    if not args.gds.is_file():
        sys.exit(f"layout_plot: no layout at {args.gds}")

    # read the layout
    layout = db.Layout()
    layout.read(str(args.gds))
    cell = top_cell(layout, args.cell)
    box = cell.dbbox()
    layers = sum(1 for index in layout.layer_indexes() if not cell.bbox_per_layer(index).empty())
    print(f"layout_plot: read {args.gds}, cell {cell.name}, {box.width():.1f} x {box.height():.1f} um,"
          f" {layers} layers")

    # draw it with a title and the view's scale bar
    plot = add_title(layout, cell, args.title or cell.name)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-style1", "invisible")
    view.set_config("grid-style2", "invisible")
    view.set_config("grid-show-ruler", "true")
    view.set_config("grid-ruler-color", "#000000")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = plot
    view.add_missing_layers()
    style(view)
    view.max_hier()

    # Leave a strip below the drawing, because the view puts its scale bar at the lower left.
    full = plot.dbbox()
    margin = 0.03 * max(full.width(), full.height())
    frame = db.DBox(full.left - margin, full.bottom - 3 * margin, full.right + margin, full.top + margin)
    height = int(min(max(WIDTH * frame.height() / frame.width(), 300), 1200))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.resize(WIDTH, height)
    view.zoom_box(frame)
    view.save_image(str(args.png), WIDTH, height)
    size = args.png.stat().st_size / 1000
    print(f"layout_plot: wrote {args.png}, {WIDTH} x {height} px, {size:.0f} kB")
    view.erase_cellview(index)


if __name__ == "__main__":
    main()
