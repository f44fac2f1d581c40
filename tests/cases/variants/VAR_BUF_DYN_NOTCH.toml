# P3's last gate just short of the dyn pad (probe find)
cell = "VAR_BUF_DYN_NOTCH"
pcell = "AntGate"
function = "A"

[widths]
N1 = 0.373
N2 = 0.879
N3 = 1.005
N4 = 2.847
P1 = 4.53
P2 = 3.68
P3 = 4.199
NA = 2.802
