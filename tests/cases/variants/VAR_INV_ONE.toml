# one finger each, at the limit
cell = "VAR_INV_ONE"
pcell = "Inverter"

[widths]
N = 0.99
P = 1.16
