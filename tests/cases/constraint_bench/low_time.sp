ANT_AND2_X1 CLK low time at 300 ps CLK edges, plain deck for tests/test_constraint_decks.py
* CLK 300 ps 20-80 % edges (500 ps ramps): a warm-up cycle with 1000 ps phases, then 1500 ps
* phases, but the low phase before cycle 2 lasts LOW (50 % to 50 %). Below 500 ps the falling and
* rising ramps overlap, and CLK stays at vdd (1 - LOW / 500 ps) between them.
* A and B rise at 500 ps, so cycles 0 and 1 are passes, and fall in the middle of the short
* low phase, so cycle 2 is a stop and Y floats low after it.
.include @HEADER@
.include @NETLIST@
.param low=@PS@p cload=@FF@f
.param dip={vdd*max(0, 1-low/500p)}
Vdd vdd 0 {vdd}
Vclk clk 0 PWL(0 0 750p 0 1250p {vdd} 1750p {vdd} 2250p 0 3250p 0 3750p {vdd} 4750p {vdd}
+ {min(5250p, 4750p+low)} {dip} {max(5250p, 4750p+low)} {dip} {5250p+low} {vdd} {6250p+low} {vdd}
+ {6750p+low} 0)
Va a 0 PWL(0 0 416.667p 0 583.333p {vdd} {5000p+low/2-83.333p} {vdd} {5000p+low/2+83.333p} 0)
Vb b 0 PWL(0 0 416.667p 0 583.333p {vdd} {5000p+low/2-83.333p} {vdd} {5000p+low/2+83.333p} 0)
Xdut clk a b y vdd 0 ANT_AND2_X1
Cload y 0 {cload}
.option reltol=1e-4 trtol=1
* Y at the end of evaluation and through the float, and dyn through evaluation. .meas min
* and max leave out a window's ends, so those are found on their own.
.meas tran y_end find v(y) at={6250p+low}
.meas tran y_float max v(y) from={6750p+low} to={8000p+low}
.meas tran y_float_from find v(y) at={6750p+low}
.meas tran y_float_to find v(y) at={8000p+low}
.meas tran dyn_least min v(xdut.dyn) from={4750p+low} to={6250p+low}
.meas tran dyn_least_from find v(xdut.dyn) at={4750p+low}
.meas tran dyn_least_to find v(xdut.dyn) at={6250p+low}
* 100 ps past the float, because .meas may not find Y at the run's last point
.tran 1p {8100p+low} 0 100p
.control
set num_threads=1
.endc
.end
