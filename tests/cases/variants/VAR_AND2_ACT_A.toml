# every device at Act_a, series N-block
cell = "VAR_AND2_ACT_A"
pcell = "AntGate"
function = "A - B"

[widths]
N1 = 0.15
N2 = 0.15
N3 = 0.15
N4 = 0.15
P1 = 0.15
P2 = 0.15
P3 = 0.15
NA = 0.15
NB = 0.15
