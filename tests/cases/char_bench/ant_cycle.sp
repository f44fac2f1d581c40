ANT_BUF_X1 energy of a cycle in which Y falls, second simulation for tests/test_char.py
* CLK: 100 ps 20-80 % edges (166.67 ps ramps), 1166.67 ps phases, first rise at 1166.67 ps
* A: high at 583.33, low at 2916.67, high at 5250, low at 9916.67 ps: a pass, a stop, two
* passes, then the stop in which Y falls (CLK rising at 10500 ps) and a stop after a stop
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 1.2
Vclk clk 0 PULSE(0 1.2 1083.333p 166.667p 166.667p 1000p 2333.333p 6)
Va a 0 PWL(0 0 500p 0 666.667p 1.2 2833.333p 1.2 3000p 0 5166.667p 0 5333.333p 1.2
+ 9833.333p 1.2 10000p 0)
Xdut clk a y vdd 0 ANT_BUF_X1
Cload y 0 5f
.option reltol=1e-4 trtol=1
.control
set num_threads=1
tran 0.1p 15166.667p 0 10p
meas tran q_cycle integ i(vdd) from=10416.667p to=12750p
meas tran q_stop integ i(vdd) from=12750p to=15083.333p
.endc
.end
