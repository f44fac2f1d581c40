# N3 at its upper bound: four fingers
cell = "VAR_OR2_N3_BOUND"
pcell = "AntGate"
function = "A // B"

[widths]
N1 = 0.84
N2 = 0.56
N3 = 1.6
N4 = 0.56
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 0.56
NB = 0.56
