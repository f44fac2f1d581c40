# P2 and P3 at their bound over N4 and N2 at seed: a P strip far longer than the N (review F2)
cell = "VAR_BUF_LONG_P"
pcell = "AntGate"
function = "A"

[widths]
N1 = 0.84
N2 = 0.56
N3 = 0.17
N4 = 0.56
P1 = 1.12
P2 = 4.64
P3 = 4.64
NA = 0.56
