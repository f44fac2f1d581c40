# the series chain at its upper bound: four stacks
cell = "VAR_AND2_BOUND"
pcell = "AntGate"
function = "A - B"

[widths]
N1 = 0.84
N2 = 0.56
N3 = 0.17
N4 = 0.56
P1 = 1.12
P2 = 1.12
P3 = 0.34
NA = 2.96
NB = 2.96
