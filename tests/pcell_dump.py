# ------------------------------------------------------------------------------
# pcell_dump.py: kit PCells of given parameters into one GDS
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r tests/pcell_dump.py -rd out=FILE.gds -rd specs=FILE.json
# with KLAYOUT_PATH pointing at the kit's klayout folder, so that its
# autorun macro registers the SG13_dev library.
import json
import sys

import pya

LIBRARY = "SG13_dev"
DEVICES = ("nmos", "pmos", "cmim")


def stop(message):
    sys.stderr.write(f"pcell_dump: {message}\n")
    sys.exit(1)


# arguments
try:
    out_path = out
    specs_path = specs
except NameError:
    stop("needs -rd out=FILE.gds -rd specs=FILE.json")

try:
    with open(specs_path) as handle:
        cases = json.load(handle)
except (OSError, ValueError) as error:
    stop(f"cannot read {specs_path}: {error}")
if not isinstance(cases, dict) or not cases:
    stop(f"{specs_path} holds no cases")

if pya.Library.library_by_name(LIBRARY) is None:
    stop(f"library {LIBRARY} is not registered; is KLAYOUT_PATH set to the kit?")

# one top cell per case
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

for name, case in cases.items():
    device = case.get("device")
    params = case.get("params")
    if device not in DEVICES or not isinstance(params, dict):
        stop(f"case {name}: device {device!r} or its params are not usable")
    pcell = layout.create_cell(device, LIBRARY, params)
    if pcell is None:
        stop(f"case {name}: {LIBRARY} has no PCell {device}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)

# drop the PCell variants left without a parent
for cell in list(layout.top_cells()):
    if cell.name not in cases:
        layout.delete_cell(cell.cell_index())

layout.write(out_path)
print(f"pcell_dump: wrote {len(cases)} cells to {out_path}")
