ANT_AND2_X1 setup_falling of A, 100 ps data and CLK edges, plain deck for tests/test_constraint_decks.py
* CLK 100 ps 20-80 % edges (166.667 ps ramps): a warm-up cycle with 666.667 ps phases, then
* 1166.667 ps phases, with a 10 ns low phase after cycle 1.
* B rises at 333.333 ps, so cycles 0 and 1 are stops. A rises LEAD before CLK falls out of
* cycle 1 (3666.667 ps), so Y must rise and float high, and cycle 2 is a pass.
.include @HEADER@
.include @NETLIST@
.param lead=@PS@p cload=@FF@f
Vdd vdd 0 {vdd}
Vclk clk 0 PWL(0 0 583.333p 0 750p {vdd} 1250p {vdd} 1416.667p 0 2416.667p 0 2583.333p {vdd}
+ 3583.333p {vdd} 3750p 0 13583.333p 0 13750p {vdd} 14750p {vdd} 14916.667p 0)
Va a 0 PWL(0 0 {3666.667p-lead-83.333p} 0 {3666.667p-lead+83.333p} {vdd})
Vb b 0 PWL(0 0 250p 0 416.667p {vdd})
Xdut clk a b y vdd 0 ANT_AND2_X1
Cload y 0 {cload}
.option reltol=1e-4 trtol=1
* Y through the float and at the end of the next pass. .meas min and max leave out a window's
* ends, so those are found on their own.
.meas tran y_float min v(y) from=3750p to=13583.333p
.meas tran y_float_from find v(y) at=3750p
.meas tran y_float_to find v(y) at=13583.333p
.meas tran y_next find v(y) at=14750p
.tran 1p 16100p 0 100p
.control
set num_threads=1
.endc
.end
