# Layout picture for the datasheet
# Run as: klayout -zz -r scripts/plot_layout.py -rd gds=GDS -rd cell=CELL -rd png=PNG -rd lyp=LYP
import pya

WIDTH_PX = 900


def main():
    print(f"plot_layout: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"plot_layout: {gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the picture's aspect that of the cell
    box = layout.cell(cell).dbbox()
    height_px = max(200, round(WIDTH_PX * box.height() / box.width()))
    view.save_image(png, WIDTH_PX, height_px)
    print(f"plot_layout: {cell} is {box.width():.1f} x {box.height():.1f} um, written to {png}")


main()
