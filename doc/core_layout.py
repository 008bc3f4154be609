"""Draws the core's layout from its GDS, with the array groups named: core_layout.py GDS PNG.

Run it with a Python that has the klayout module (make layout_png does).
"""
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers: GDS layer, datatype, fill colour, frame colour, dither pattern
LAYERS = [
    (64, 20, 0xd8e8d0, 0x80a070, 1, "nwell"),
    (65, 20, 0x6fbf5f, 0x3f8f2f, 5, "diffusion"),
    (65, 44, 0x9fdf7f, 0x3f8f2f, 5, "tap"),
    (66, 20, 0xe05050, 0xa02020, 9, "poly"),
    (67, 20, 0xb080e0, 0x7040a0, 13, "li"),
    (68, 20, 0x5080e0, 0x2050b0, 2, "metal1"),
    (69, 20, 0xe0a040, 0xa06010, 10, "metal2"),
    (70, 20, 0x40c0c0, 0x108080, 11, "metal3"),
    (71, 20, 0xc060a0, 0x803060, 12, "metal4"),
    (72, 20, 0x808080, 0x404040, 14, "metal5"),
    (89, 44, 0xf0f060, 0xa0a000, 3, "capm"),
]
NOTE_LAYER = (1000, 0)

# floorplan names, left to right and bottom to top, as layout/core.tcl draws them
NMOS_COLUMNS = ["drain casc.", "T1, T3", "tail casc.", "tail sink",
                "tail sink", "tail casc.", "T2, T4"]
PMOS_COLUMNS = ["source", "src casc."]


def unit_centres(layout, top, name):
    """Centres of the instances of one unit cell in the top cell, in um."""
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"core_layout.py: no cell {name} in the GDS")
    centres = []
    for inst in top.each_inst():
        if inst.cell_index == cell.cell_index():
            box = inst.dbbox()
            centres.append(((box.left + box.right) / 2, (box.bottom + box.top) / 2))
    return centres


def columns(centres):
    """Distinct x positions of units, dummy columns at both ends removed."""
    xs = sorted({round(x, 3) for x, _ in centres})
    return xs[1:-1]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: core_layout.py GDS PNG")
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.2")
    view.set_config("text-font", "0")
    index = view.load_layout(gds, True)
    view.max_hier()
    cellview = view.cellview(index)
    layout = cellview.layout()
    top = cellview.cell

    # group names beside each array
    box = top.dbbox()
    note = layout.layer(*NOTE_LAYER)
    shapes = top.shapes(note)
    nmos = unit_centres(layout, top, "core_nmos_unit") + unit_centres(layout, top, "core_nmos_short")
    pmos = unit_centres(layout, top, "core_pmos_unit")
    mim = unit_centres(layout, top, "core_mim_unit")
    y_label = min(y for _, y in nmos) - 14
    for xs, names in ((columns(nmos), NMOS_COLUMNS), (columns(pmos), PMOS_COLUMNS)):
        if len(xs) != len(names):
            raise SystemExit("core_layout.py: the arrays do not have the columns this script names")
        # three staggered lines, so that neighbouring names do not run into each other
        for i, (x, text) in enumerate(zip(xs, names)):
            shapes.insert(db.DText(text, db.DTrans(db.DVector(x - 1, y_label - 4 * (i % 3)))))
    y_rows = sorted({round(y, 3) for _, y in nmos})
    shapes.insert(db.DText("< reset row", db.DTrans(db.DVector(max(x for x, _ in nmos) + 5, y_rows[len(y_rows) // 2]))))
    x_centre = sorted({round(x, 3) for x, _ in mim})
    y_centre = sorted({round(y, 3) for _, y in mim})
    shapes.insert(db.DText("C_F", db.DTrans(db.DVector(x_centre[len(x_centre) // 2] - 2, y_centre[len(y_centre) // 2]))))
    shapes.insert(db.DText(f"core, {box.width():.1f} x {box.height():.1f} um, from {gds}",
                           db.DTrans(db.DVector(box.left, box.top + 4))))
    shapes.insert(db.DText("nC_F around C_F, dummies on the edge", db.DTrans(db.DVector(x_centre[0] - 8, y_centre[-1] + 10))))

    # layer colours
    view.clear_layers()
    for layer, datatype, fill, frame, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"{NOTE_LAYER[0]}/{NOTE_LAYER[1]}@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)

    view.zoom_box(db.DBox(box.left - 4, box.bottom - 28, box.right + 22, box.top + 8))
    view.save_image(png, 560, 1200)


if __name__ == "__main__":
    main()
