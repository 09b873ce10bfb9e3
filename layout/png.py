# =============================================================================
# png.py : generates doc/roamix_core_layout.png from the core GDS
# =============================================================================
# Run with KLayout in batch mode:
#   klayout -zz -r layout/png.py -rd gds=build/layout/roamix_core.gds -rd png=doc/roamix_core_layout.png
import os

import pya

KIT      = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PROPS    = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH    = 1100
HEIGHT   = 1000

# layers shown, others hidden to keep the picture readable
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (26, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(PROPS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

layout = view.cellview(0).layout()
for properties in view.each_layer():
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in SHOWN

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821 (set by -rd)
print("wrote %s" % png)  # noqa: F821
