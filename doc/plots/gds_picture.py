# ==============================================================================
# gds_picture.py   GDS to PNG in KLayout with the kit's colours
# ==============================================================================

import os
import pathlib

import pya


def save(gds, out, visible, size, missing):
    """Render gds to out, showing the (layer, datatype) pairs that visible accepts."""
    gds_path = pathlib.Path(gds)
    if not gds_path.is_file():
        raise SystemExit(f"error: {gds_path} does not exist; {missing}")
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
        "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = pya.LayoutView()
    view.load_layout(str(gds_path), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        layer.visible = visible((layer.source_layer, layer.source_datatype))
        node.next()

    view.zoom_fit()
    view.save_image(out, *size)
    print(f"wrote {out}")
