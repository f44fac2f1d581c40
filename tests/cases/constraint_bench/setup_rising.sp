ANT_AND2_X1 setup_rising of A, 1000 ps data and 100 ps CLK edges, plain deck for tests/test_constraint_decks.py
* CLK 100 ps 20-80 % edges (166.667 ps ramps): a warm-up cycle with 666.667 ps phases, then
* 2666.667 ps phases (the 1000 ps data ramp and 1 ns) and a 10 ns low phase at the end.
* A and B rise at 333.333 ps, so cycles 0 and 1 are passes. A falls LEAD before CLK rises
* into cycle 2 (9333.333 ps), which makes it a stop, and Y floats low after it.
.include @HEADER@
.include @NETLIST@
.param lead=@PS@p cload=@FF@f
Vdd vdd 0 {vdd}
Vclk clk 0 PWL(0 0 583.333p 0 750p {vdd} 1250p {vdd} 1416.667p 0 3916.667p 0 4083.333p {vdd}
+ 6583.333p {vdd} 6750p 0 9250p 0 9416.667p {vdd} 11916.667p {vdd} 12083.333p 0)
Va a 0 PWL(0 0 250p 0 416.667p {vdd} {9333.333p-lead-833.333p} {vdd} {9333.333p-lead+833.333p} 0)
Vb b 0 PWL(0 0 250p 0 416.667p {vdd})
Xdut clk a b y vdd 0 ANT_AND2_X1
Cload y 0 {cload}
.option reltol=1e-4 trtol=1
* Y at the end of evaluation and through the float, its delay from CLK, and dyn through
* evaluation. .meas min and max leave out a window's ends, so those are found on their own.
.meas tran y_end find v(y) at=11916.667p
.meas tran y_float max v(y) from=12083.333p to=22000p
.meas tran y_float_from find v(y) at=12083.333p
.meas tran y_float_to find v(y) at=22000p
.meas tran y_delay trig at=9333.333p targ v(y) val={vdd/2} fall=1 td=9333.333p
.meas tran dyn_least min v(xdut.dyn) from=9250p to=11916.667p
.meas tran dyn_least_from find v(xdut.dyn) at=9250p
.meas tran dyn_least_to find v(xdut.dyn) at=11916.667p
* 100 ps past the float, because .meas may not find Y at the run's last point
.tran 1p 22100p 0 100p
.control
set num_threads=1
.endc
.end
