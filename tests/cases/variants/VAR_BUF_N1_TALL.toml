# N1 one finger at its room beside N3 on a shared foot column (review J1)
cell = "VAR_BUF_N1_TALL"
pcell = "AntGate"
function = "A"

[widths]
N1 = 0.88
N2 = 0.56
N3 = 0.17
N4 = 0.56
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 0.56
