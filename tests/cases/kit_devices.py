import os
import sys

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": "1"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
if nmos is None or ptap is None:
    print("kit_devices: SG13_dev did not make nmos and ptap1", file=sys.stderr)
    sys.exit(1)

# The nmos active spans x = 0 to 0.81 um.
for name, offset in [("kit_nmos_tap", 3), ("kit_nmos_far_tap", 30)]:
    top = layout.create_cell(name)
    top.insert(pya.DCellInstArray(nmos.cell_index(), pya.DTrans()))
    top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(offset, 0))))

layout.write(os.path.join(os.environ["KIT_CASES"], "kit_devices.gds"))
