# tatsi_out: a small PNG of the drawn layout, KLayout in batch:
#   klayout -b -r layout/tatsi_out_png.py -rd gds=build/layout/tatsi_out.gds -rd png=doc/tatsi_out_layout.png
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 840)
