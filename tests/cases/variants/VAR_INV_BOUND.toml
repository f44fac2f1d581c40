# the most fingers, four each
cell = "VAR_INV_BOUND"
pcell = "Inverter"

[widths]
N = 3.96
P = 4.64
