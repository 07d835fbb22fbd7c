# Draws one straight rhigh segment with the kit's PCell, turned to lie along x with
# its body from 0 to the length, and writes it flat as a cell that Magic reads read-only.
import pya

layout = pya.Layout()
layout.dbu = 0.001
segment = layout.create_cell("rhigh", "SG13_dev", {"w": width + "u", "l": length + "u", "b": "0"})
if segment is None:
    raise SystemExit("rhigh: the kit's PCell library SG13_dev is not loaded")

cell = layout.create_cell(name)
place = pya.Trans(round(float(length) / layout.dbu), 0) * pya.Trans.R90
cell.insert(pya.CellInstArray(segment.cell_index(), place))
cell.flatten(True)

options = pya.SaveLayoutOptions()
options.add_cell(cell.cell_index())
layout.write(output, options)
