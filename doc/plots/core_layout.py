# ==============================================================================
# core_layout.py   picture of the drawn QVCO core, run in KLayout
# ==============================================================================

# klayout -zz -r doc/plots/core_layout.py -rd gds=build/gds/qvco_core.gds -rd out=doc/plots/core_layout.png
# The picture is rendered from the GDS that make layout builds, with the kit's layer colours.

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gds_picture  # noqa: E402

# device-level layers only clutter a picture of the whole core
hidden = {(63, 0), (51, 0), (40, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (129, 0)}

gds_picture.save(gds, out, lambda layer: layer not in hidden, (1200, 1000), "run make layout first")
