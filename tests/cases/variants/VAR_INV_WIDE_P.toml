# three P fingers over one short N finger: the strips line up on their first Y columns (probe find)
cell = "VAR_INV_WIDE_P"
pcell = "Inverter"

[widths]
N = 0.369
P = 2.765
