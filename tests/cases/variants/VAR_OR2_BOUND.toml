# every device at its upper bound
cell = "VAR_OR2_BOUND"
pcell = "AntGate"
function = "A // B"

[widths]
N1 = 3.52
N2 = 2.8
N3 = 1.6
N4 = 3.52
P1 = 4.64
P2 = 4.64
P3 = 4.64
NA = 2.96
NB = 2.96
