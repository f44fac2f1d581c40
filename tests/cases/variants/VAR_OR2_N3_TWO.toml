# N3 in two fingers of 0.30 um beside a one-finger N1 (review J1)
cell = "VAR_OR2_N3_TWO"
pcell = "AntGate"
function = "A // B"

[widths]
N1 = 0.84
N2 = 0.56
N3 = 0.6
N4 = 0.56
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 0.56
NB = 0.56
