# two fingers each
cell = "VAR_INV_TWO"
pcell = "Inverter"

[widths]
N = 1.5
P = 2
