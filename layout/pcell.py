import pya

# cell, params and out come from klayout -rd
parameters = {}
for item in params.split(","):
    key, value = item.split("=")
    parameters[key] = int(value) if key == "ng" else value

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(cell, "SG13_dev", parameters)
if device is None:
    raise SystemExit(f"SG13_dev has no PCell {cell}")
top = layout.create_cell("top")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.write(out)
