cell = "ANT_OR2_X1"
pcell = "AntGate"
function = "A // B"

# seed: Table I at L = 0.6 um, rescaled to L = 0.13 um with P2 at 1.12 um
[widths]
N1 = 0.84
N2 = 0.56
N3 = 0.17
N4 = 0.56
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 0.56
NB = 0.56
