# KLayout script: writes each requested kit PCell as its own GDS file.
# Run by layout/devices.py as
#   klayout -zz -r layout/pcells.py -rd request=FILE.json
# with KLAYOUT_PATH pointing at the kit's klayout folder.
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: the kit's PCell library SG13_dev did not load (KLAYOUT_PATH)")

for job in json.load(open(request)):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(job["pcell"], "SG13_dev", job["params"])
    if variant is None:
        raise SystemExit(f"pcells: no PCell {job['pcell']}")
    top = layout.create_cell(job["name"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(job["out"])
