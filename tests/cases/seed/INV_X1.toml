cell = "INV_X1"
pcell = "Inverter"

[widths]
N = 0.74
P = 1.12
