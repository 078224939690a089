# Generates docs/img/eggtwin_colio.png (the drawn critical column) and
# docs/img/eggtwin_bitcell.png (the bitcell) from build/layout/*.gds, which
# `make layout` writes. Run from the project root:
#   klayout -zz -r docs/img/plot_layout.py
# Layer colours are the kit's (sky130A.lyp); diffusion, poly, li, metal 1 to 3.
import os
import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (66, 44), (67, 44), (68, 44), (69, 44)}  # nwell diff poly li1 met1 met2 met3, contacts


def plot(cell, out, width, height):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(os.path.join("build", "layout", cell + ".gds"), True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)
    print("wrote", out)


plot("eggtwin_colio", "docs/img/eggtwin_colio.png", 900, 1400)
plot("eggtwin_bitcell", "docs/img/eggtwin_bitcell.png", 600, 600)
