# ==============================================================================
# core_layout.py   picture of the drawn QVCO core, run in KLayout
# ==============================================================================

# klayout -zz -r doc/plots/core_layout.py -rd gds=build/gds/qvco_core.gds -rd out=doc/plots/core_layout.png
# The picture is rendered from the GDS that make layout builds, with the kit's layer colours.

import os
import pathlib

import pya

gds_path = pathlib.Path(gds)
if not gds_path.is_file():
    raise SystemExit(f"error: {gds_path} does not exist; run make layout first")
properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
    "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(str(gds_path), 0)
view.load_layer_props(str(properties))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# device-level layers only clutter a picture of the whole core
hidden = {(63, 0), (51, 0), (40, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (129, 0)}
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
    node.next()

view.zoom_fit()
view.save_image(out, 1200, 1000)
print(f"wrote {out}")
