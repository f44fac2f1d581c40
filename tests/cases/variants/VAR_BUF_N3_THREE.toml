# N3 in three fingers beside a one-finger N1 (review J1)
cell = "VAR_BUF_N3_THREE"
pcell = "AntGate"
function = "A"

[widths]
N1 = 0.84
N2 = 0.56
N3 = 1.2
N4 = 0.56
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 0.56
