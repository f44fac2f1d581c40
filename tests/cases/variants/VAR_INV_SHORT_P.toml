# a short one-finger P beside a one-finger N: the A pin needs another offset (probe find)
cell = "VAR_INV_SHORT_P"
pcell = "Inverter"

[widths]
N = 0.879
P = 0.244
