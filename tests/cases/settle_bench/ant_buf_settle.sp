ANT_BUF_X1 settling on the 1 ns clock with 300 ps edges, second simulation for tests/test_settle.py
* CLK: 300 ps 20-80 % edges (500 ps ramps) with no flat top, 50 % points at 500 + 1000 k ps
* (rising) and 1000 + 1000 k ps (falling), four pulses, low from 4250 ps to the end at 5000 ps
* A: 100 ps edges (166.67 ps ramps) at 250, 1250, 2250 and 3250 ps: a pass, a stop, then the
* pass in which Y rises (CLK rising at 2500 ps) and the stop in which it falls (3500 ps)
* Y at @LOAD@ (xa) and @PAST@ (xb)
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vclk clk 0 PWL(0 0 250p 0 750p {vdd} 1250p 0 1750p {vdd} 2250p 0 2750p {vdd} 3250p 0
+ 3750p {vdd} 4250p 0)
Va a 0 PWL(0 0 166.667p 0 333.333p {vdd} 1166.667p {vdd} 1333.333p 0 2166.667p 0
+ 2333.333p {vdd} 3166.667p {vdd} 3333.333p 0)
Xa clk a ya vdd 0 ANT_BUF_X1
Ca ya 0 @LOAD@
Xb clk a yb vdd 0 ANT_BUF_X1
Cb yb 0 @PAST@
.option reltol=1e-4 trtol=1
.meas tran clk_rise find v(clk) at=2500p
.meas tran clk_fall find v(clk) at=4000p
.meas tran ya_rise find v(ya) at=3000p
.meas tran ya_held min v(ya) from=3000p to=3250p
.meas tran ya_fall find v(ya) at=4000p
.meas tran ya_float max v(ya) from=4000p to=5000p
.meas tran ya_settle_rise trig v(clk) val={vdd/2} rise=3 targ v(ya) val={0.9*vdd} rise=last
.meas tran ya_settle_fall trig v(clk) val={vdd/2} rise=4 targ v(ya) val={0.1*vdd} fall=last
.meas tran yb_rise find v(yb) at=3000p
.meas tran yb_held min v(yb) from=3000p to=3250p
.meas tran yb_fall find v(yb) at=4000p
.meas tran yb_float max v(yb) from=4000p to=5000p
.control
set num_threads=1
tran 0.1p 5000p 0 1p
.endc
.end
