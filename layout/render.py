# ============================================================================
# render.py                    layout picture for the datasheet
# ============================================================================
# klayout -zz -r layout/render.py -rd gds=... -rd lyp=... -rd png=... [-rd width=...]

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# The picture keeps the cell's aspect ratio
box = view.cellview(0).layout().top_cell().dbbox()
width = int(globals().get("width", 1600))
height = max(120, int(width * box.height() / box.width()) + 20)
view.save_image(png, width, height)
