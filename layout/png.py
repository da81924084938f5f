# Pictures of the drawn blocks for the documents: doc/NAME_layout.png for
# det_n, det_p, cmp, out_stage, predrv_n4 (one pre-driver for all eight),
# lvl_up and vio_div from build/layout/*.gds (`make layout`), with the kit's
# layer colours. Run from the project's root:
#   klayout -zz -r layout/png.py
# With -rd cell=NAME -rd out=FILE -rd width=PIXELS it draws one block.
import os

import pya

LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {"HeatTrans", "TEXT", "Substrate", "nBuLay", "ThickGateOx"}


def picture(cell, out, width=760):
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if lp.source_layer < 0 or lp.name.split(".")[0].split(" ")[0] in HIDDEN:
            lp.visible = False
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(out, width, height, 0, 0, 0, box, False)


cell = globals().get("cell")
if cell:
    picture(cell, out, int(globals().get("width", 760)))
else:
    for name in ("det_n", "det_p", "cmp", "out_stage", "predrv_n4", "lvl_up", "vio_div"):
        picture(name, f"doc/{name}_layout.png")
