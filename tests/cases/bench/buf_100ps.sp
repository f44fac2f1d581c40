ANT_BUF_X1 CLK to Y delays at 100 ps edges, plain measurements
* {header} and {netlist} are filled in by tests/test_bench_check.py
.include {header}
.include {netlist}

* CLK: 50 % rising at 400 ps of each 1 ns period, 50 % falling at its end; 20-80 % edge 100 ps
VCLK clk 0 PULSE(0 1.2 316.667p 166.667p 166.667p 433.333p 1000p)
* A high in cycles 1, 3, 4 and 5, set in the middle of the low phase
VA a 0 PWL(0 0 1116.667p 0 1283.333p 1.2 2116.667p 1.2 2283.333p 0 3116.667p 0 3283.333p 1.2 6116.667p 1.2 6283.333p 0)
VDD vdd 0 1.2
XDUT clk a y vdd 0 ANT_BUF_X1
CLOAD y 0 5f

.control
set num_threads=1
tran 0.2p 7n
* pass after a stop (cycle 3) and stop after a pass (cycle 6)
meas tran rise_delay TRIG v(clk) VAL=0.6 RISE=4 TARG v(y) VAL=0.6 RISE=1 TD=3000p
meas tran fall_delay TRIG v(clk) VAL=0.6 RISE=7 TARG v(y) VAL=0.6 FALL=1 TD=6000p
echo "rise_delay = $&rise_delay"
echo "fall_delay = $&fall_delay"
.endc
.end
