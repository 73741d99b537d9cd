# ------------------------------------------------------------------------------
# pcells.py    Kit PCells of the drawn core, one cell each
# ------------------------------------------------------------------------------

import os
import sys

import pya

# ------------------------------------------------------------------------------
# Kit PCell library
# ------------------------------------------------------------------------------

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

library = pya.Library.library_by_name("SG13_dev")

# ------------------------------------------------------------------------------
# One flat cell for each line of the list
# ------------------------------------------------------------------------------
# Each line reads: cell pcell key=value ... Every cell is flattened, so Magic
# reads plain shapes with their kit layers.

layout = pya.Layout()
layout.dbu = 0.001

with open(list_file) as lines:
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name, pcell = words[0], words[1]
        declaration = library.layout().pcell_declaration(pcell)
        values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
        for word in words[2:]:
            key, value = word.split("=", 1)
            values[key] = int(value) if isinstance(values.get(key), int) else value
        variant = layout.create_cell(pcell, "SG13_dev", values)
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        box = cell.dbbox()
        print(f"{name:12s} {pcell:8s} {box.left:9.3f} {box.bottom:9.3f} {box.right:9.3f} {box.top:9.3f}")

layout.write(gds_file)
