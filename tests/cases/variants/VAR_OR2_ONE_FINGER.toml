# every device at its one-finger limit
cell = "VAR_OR2_ONE_FINGER"
pcell = "AntGate"
function = "A // B"

[widths]
N1 = 0.88
N2 = 0.7
N3 = 0.4
N4 = 0.88
P1 = 1.16
P2 = 1.16
P3 = 1.16
NA = 0.74
NB = 0.74
