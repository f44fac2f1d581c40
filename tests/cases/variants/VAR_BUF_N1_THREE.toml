# N1 in three fingers, ending on foot beside N3 (review J1)
cell = "VAR_BUF_N1_THREE"
pcell = "AntGate"
function = "A"

[widths]
N1 = 2.64
N2 = 0.56
N3 = 0.17
N4 = 0.56
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 0.56
