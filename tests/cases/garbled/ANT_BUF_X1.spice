* ANT_BUF_X1, cut off in the middle of a device line
.subckt ANT_BUF_X1 CLK A Y VDD VSS
X0 VSS dyn fb VSS sg13_lv_nmos ad=0.139p pd=1.2
