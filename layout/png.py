# png: a small picture of a drawn block for the datasheet, written by each layout script.

import os

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def write(gds, png, width=800):
    """Draw every level of gds's top cell into png, width pixels wide, with the kit's layer colours."""
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, max(1, round(width * box.height() / box.width())))
