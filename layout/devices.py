"""Writes one kit PCell of the sampling core as its own GDS cell under build/layout."""
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [TECH, os.path.join(TECH, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

DEVICES = {
    "npn13G2_x4": ("npn13G2", {"Nx": 4}),
    "npn13G2_x3": ("npn13G2", {"Nx": 3}),
    "npn13G2v_x4": ("npn13G2V", {"Nx": 4, "le": "2.5u"}),
    "npn13G2v_x4_le4": ("npn13G2V", {"Nx": 4, "le": "4u"}),
    "cmim_18p2": ("cmim", {"w": "18.2u", "l": "18.2u"}),
}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in DEVICES:
        sys.exit(f"usage: devices.py {{{'|'.join(DEVICES)}}} OUT.gds")
    name, out = sys.argv[1], sys.argv[2]
    pcell, params = DEVICES[name]

    layout = pya.Layout()
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"devices.py: the kit has no PCell {pcell}")

    # flatten under our own name, so that Magic sees one plain cell per device
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(-1, True)
    layout.cleanup()
    if top.bbox().empty():
        sys.exit(f"devices.py: {name} came out empty")
    layout.write(out)


main()
