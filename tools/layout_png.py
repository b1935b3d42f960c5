# ============================================================================
# layout_png.py : small PNG of a drawn cell, for the README and datasheet
# ============================================================================
# Run by make: klayout -zz -r tools/layout_png.py -rd gds=IN.gds -rd png=OUT.png
# with the kit's layer colours (-rd lyp=...).
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 700)
