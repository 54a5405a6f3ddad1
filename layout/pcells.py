# Run as: klayout -zz -r layout/pcells.py -rd spec=DEVICES.json -rd out=DEVICES.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder, so that SG13_dev is registered.
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# one PCell at a time, each under the name the assembly script asked for
with open(spec) as handle:  # noqa: F821 (spec comes from -rd)
    devices = json.load(handle)
for name, (kind, parameters) in sorted(devices.items()):
    variant = layout.create_cell(kind, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"the kit has no PCell {kind} for {name}")
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    holder.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in devices:
        cell.delete()
layout.write(out)  # noqa: F821
