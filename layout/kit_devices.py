# ----------------------------------------------------------------------------
# kit_devices.py -- kit PCells of the array, written to GDS
# ----------------------------------------------------------------------------
# Run inside KLayout: klayout -zz -rd out=build/layout/devices -r layout/kit_devices.py
import os

import pya

DEVICES = {
    "cmim_unit":   ("cmim",   {"w": "3.3u",  "l": "3.3u"}),
    "nmos_access": ("nmos",   {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    "nmos_down":   ("nmos",   {"w": "0.3u",  "l": "0.13u", "ng": "1"}),
    "nmos_plate":  ("nmos",   {"w": "0.15u", "l": "0.3u",  "ng": "1"}),
    "pmos_up":     ("pmos",   {"w": "0.15u", "l": "0.3u",  "ng": "1"}),
}

pya.Technology.technology_by_name("sg13g2")
library = pya.Library.library_by_name("SG13_dev")
folder = globals().get("out", "build/layout/devices")
os.makedirs(folder, exist_ok=True)

# one PCell a layout
for cell_name, (pcell, parameters) in DEVICES.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(folder, cell_name + ".gds"))
    print("wrote", cell_name)
