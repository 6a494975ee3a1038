# Renders the routed block's GDS to doc/img/adder4_tmr.png with KLayout
# (KLayout takes Python or Ruby, not Tcl), in the kit's layer colours.
# Run from the project's root after make block:
#   klayout -b -r doc/img/block_png.py
import os
import klayout.lay as lay

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = "build/block/adder4_tmr.gds"
png = "doc/img/adder4_tmr.png"
if not os.path.exists(gds):
    raise SystemExit("doc/img/block_png.py: no %s; run make block first" % gds)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 500)
print("doc/img/block_png.py: wrote %s" % png)
