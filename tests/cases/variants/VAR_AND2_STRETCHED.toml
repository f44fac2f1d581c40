# a column stretched past N2 to meet a short N4, series N-block (probe find)
cell = "VAR_AND2_STRETCHED"
pcell = "AntGate"
function = "A - B"

[widths]
N1 = 2.145
N2 = 1.573
N3 = 1.6
N4 = 0.371
P1 = 3.036
P2 = 2.584
P3 = 1.498
NA = 2.216
NB = 2.204
