"""Write one IHP SG13G2 PCell, flattened, to a GDS file.

Runs under KLayout's Python ($PYTHON_EXE), one PCell a process:
    pcell_gen.py NAME PARAMS_JSON CELLNAME OUT.gds
"""
import json
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

name, params, cellname, out = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3], sys.argv[4]
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(cellname)
pcell = layout.create_cell(name, "SG13_dev", params)
if pcell is None:
    sys.exit(f"pcell_gen: no PCell {name} in SG13_dev")
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)
# The PCells' annotation texts and pin shapes are no layout: the cell that places a device
# labels its own ports.
for li in layout.layer_indexes():
    if layout.get_info(li).datatype == 2:
        top.shapes(li).clear()
        continue
    texts = [s for s in top.shapes(li).each() if s.is_text()]
    for s in texts:
        top.shapes(li).erase(s)
layout.write(out)
