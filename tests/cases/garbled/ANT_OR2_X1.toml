cell = "ANT_OR2_X1"
pcell = "AntGate"
function = "A // B"
[widths
N1 = 0.84
