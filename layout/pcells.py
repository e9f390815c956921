# Run by klayout -zz with KLAYOUT_PATH set to the kit's klayout folder, so that the SG13_dev library loads:
#   klayout -zz -rd spec=build/layout/pcells.json -rd out=build/layout/pcells.gds -r layout/pcells.py
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells.py: the SG13_dev library did not load (is KLAYOUT_PATH set?)")

layout = pya.Layout()
layout.dbu = 0.001

# one variant a cell, each made and flattened before the next, since the kit's cells are not reentrant
with open(spec) as handle:  # noqa: F821 (spec and out come from -rd)
    devices = json.load(handle)

for name, device in devices.items():
    proxy = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
    if proxy is None:
        raise SystemExit(f"pcells.py: no PCell {device['pcell']} in SG13_dev")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(proxy.cell_index(), pya.Trans()))
    cell.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in devices:
        layout.delete_cell(cell.cell_index())

layout.write(out)  # noqa: F821
