ANT_AND2_X1 hold_rising of A, 100 ps data and CLK edges, plain deck for tests/test_constraint_decks.py
* CLK 100 ps 20-80 % edges (166.667 ps ramps): a warm-up cycle with 666.667 ps phases, then
* 1166.667 ps phases.
* A and B rise at 333.333 ps, fall at 1916.667 ps and rise again at 4250 ps: a pass, a stop,
* then a pass (CLK rising at 4833.333 ps) in which A falls LAG after CLK rises.
.include @HEADER@
.include @NETLIST@
.param lag=@PS@p cload=@FF@f
Vdd vdd 0 {vdd}
Vclk clk 0 PWL(0 0 583.333p 0 750p {vdd} 1250p {vdd} 1416.667p 0 2416.667p 0 2583.333p {vdd}
+ 3583.333p {vdd} 3750p 0 4750p 0 4916.667p {vdd} 5916.667p {vdd} 6083.333p 0)
Va a 0 PWL(0 0 250p 0 416.667p {vdd} 1833.333p {vdd} 2000p 0 4166.667p 0 4333.333p {vdd}
+ {4833.333p+lag-83.333p} {vdd} {4833.333p+lag+83.333p} 0)
Vb b 0 PWL(0 0 250p 0 416.667p {vdd} 1833.333p {vdd} 2000p 0 4166.667p 0 4333.333p {vdd})
Xdut clk a b y vdd 0 ANT_AND2_X1
Cload y 0 {cload}
.option reltol=1e-4 trtol=1
* Y's delay from CLK, and Y at the end of evaluation
.meas tran y_delay trig at=4833.333p targ v(y) val={vdd/2} rise=1 td=4833.333p
.meas tran y_end find v(y) at=5916.667p
.tran 1p 7266.667p 0 100p
.control
set num_threads=1
.endc
.end
