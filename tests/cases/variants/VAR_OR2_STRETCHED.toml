# a column stretched past N2 to meet a short N4, beside N2's gate endcap (probe find)
cell = "VAR_OR2_STRETCHED"
pcell = "AntGate"
function = "A // B"

[widths]
N1 = 3.52
N2 = 1.757
N3 = 0.184
N4 = 0.355
P1 = 1.087
P2 = 1.896
P3 = 2.896
NA = 2.904
NB = 1.16
