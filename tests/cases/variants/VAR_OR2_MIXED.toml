# mixed: wide N1, N4, P2 and NA beside seed N3, P3 and NB
cell = "VAR_OR2_MIXED"
pcell = "AntGate"
function = "A // B"

[widths]
N1 = 2.4
N2 = 0.9
N3 = 0.17
N4 = 1.5
P1 = 1.6
P2 = 2.4
P3 = 0.34
NA = 1.5
NB = 0.56
