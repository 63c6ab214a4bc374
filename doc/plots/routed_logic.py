# ==============================================================================
# routed_logic.py   picture of the routed control logic, run in KLayout
# ==============================================================================

# klayout -zz -r doc/plots/routed_logic.py -rd gds=GDS -rd out=doc/plots/routed_logic.png
# The GDS is the one that make flow leaves in build/flow.

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import gds_picture  # noqa: E402

# routing and the grid only; the cells' inner layers blur at this size
shown = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}

gds_picture.save(gds, out, lambda layer: layer in shown, (900, 900), "run make flow first")
