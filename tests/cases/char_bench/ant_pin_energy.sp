ANT_BUF_X1 energy of A rising and falling while CLK is low, second simulation for tests/test_char.py
* CLK: 100 ps 20-80 % edges (166.67 ps ramps), high from 1000 to 2000 ps and from 5100 to 6100 ps
* A: high at 500 ps for the pass, low at 2383.33 ps, then its 100 ps edges at 3050 and 4216.67 ps
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 1.2
Vclk clk 0 PWL(0 0 916.667p 0 1083.333p 1.2 1916.667p 1.2 2083.333p 0 5016.667p 0 5183.333p 1.2
+ 6016.667p 1.2 6183.333p 0)
Va a 0 PWL(0 0 416.667p 0 583.333p 1.2 2300p 1.2 2466.667p 0 2966.667p 0 3133.333p 1.2
+ 4133.333p 1.2 4300p 0)
Xdut clk a y vdd 0 ANT_BUF_X1
Cload y 0 1f
.option reltol=1e-4 trtol=1
.control
set num_threads=1
tran 0.1p 7100p 0 10p
meas tran q_rise integ i(vdd) from=2966.667p to=3633.333p
meas tran q_fall integ i(vdd) from=4133.333p to=4800p
.endc
.end
