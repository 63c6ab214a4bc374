# ==============================================================================
# pcells.py   kit device cells for the drawn core, run in KLayout
# ==============================================================================

# klayout -zz -r layout/pcells.py -rd spec=CELLS.json -rd out=DEVICES.gds
# Each entry of the list is [cell name, PCell name, {parameter: value}], with values
# given as strings, as IHP's PCells expect them.

import json

import pya

cells = json.loads(open(spec).read())
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("error: KLayout has no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")

for name, pcell, parameters in cells:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"error: SG13_dev has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in {entry[0] for entry in cells}:
        layout.delete_cell(cell.cell_index())
layout.write(out)
