# mixed: three-finger P2, two-stack series N-block
cell = "VAR_AND2_MIXED"
pcell = "AntGate"
function = "A - B"

[widths]
N1 = 1.8
N2 = 0.56
N3 = 0.3
N4 = 1.2
P1 = 1.12
P2 = 3
P3 = 0.5
NA = 1.5
NB = 1
