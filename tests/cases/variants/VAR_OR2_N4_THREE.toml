# N4 in three fingers, an odd count past two (review F1)
cell = "VAR_OR2_N4_THREE"
pcell = "AntGate"
function = "A // B"

[widths]
N1 = 0.84
N2 = 0.56
N3 = 0.17
N4 = 1.765
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 0.56
NB = 0.56
