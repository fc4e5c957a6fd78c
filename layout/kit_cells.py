# ==============================================================================
# kit_cells.py : kit PCells generated one at a time into GDS
# ==============================================================================
import json
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(KIT)
sys.path.append(os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # registers SG13_dev


def main():
    requests = json.load(open(sys.argv[1]))
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("kit_cells: the kit's SG13_dev library did not load")

    layout = pya.Layout()
    layout.dbu = 0.001
    for request in requests:
        variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
        if variant is None or variant.bbox().empty():
            sys.exit(f"kit_cells: {request['pcell']} {request['params']} gave no cell")
        holder = layout.create_cell(request["name"])
        holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        holder.flatten(True)

    keep = {layout.cell(request["name"]).cell_index() for request in requests}
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep:
            layout.delete_cell(cell.cell_index())
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
