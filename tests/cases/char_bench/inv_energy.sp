INV_X1 energy of one rise and one fall of Y, second simulation for tests/test_char.py
* A: 100 ps 20-80 % edges (166.67 ps ramps) at 1166.67, 2333.33, 3500, 4666.67 and 5833.33 ps
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 1.2
Va a 0 PWL(0 0 1083.333p 0 1250p 1.2 2250p 1.2 2416.667p 0 3416.667p 0 3583.333p 1.2
+ 4583.333p 1.2 4750p 0 5750p 0 5916.667p 1.2)
Xdut a y vdd 0 INV_X1
Cload y 0 5f
.option reltol=1e-4
.control
set num_threads=1
tran 0.1p 7000p 0 5p
meas tran q_fall integ i(vdd) from=3416.667p to=4583.333p
meas tran q_rise integ i(vdd) from=4583.333p to=5750p
.endc
.end
