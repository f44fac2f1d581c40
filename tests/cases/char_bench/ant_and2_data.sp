ANT_AND2_X1 energy of A rising while CLK is high with B high, second simulation for tests/test_energy_decks.py
* CLK: 100 ps 20-80 % edges (166.67 ps ramps), 1666.67 ps phases, rising at 1666.67 ps and
* every 3333.33 ps after it; B high throughout, A low for two stops
* A: a 100 ps edge from 8816.67 ps, 400 ps after the end of CLK's third rising ramp, so that Y
* rises; the window runs from the start of A's ramp to the start of CLK's falling ramp
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 1.2
Vclk clk 0 PULSE(0 1.2 1583.333p 166.667p 166.667p 1500p 3333.333p 3)
Va a 0 PWL(0 0 8816.667p 0 8983.333p 1.2)
Vb b 0 1.2
Xdut clk a b y vdd 0 ANT_AND2_X1
Cload y 0 @LOAD@
* largest step 1 ps, a tenth of the characteriser's: at 10 ps this window reads 0.08 fJ
* low at 1 fF
.option reltol=1e-4 trtol=1
.control
set num_threads=1
tran 0.1p 10100p 0 1p
meas tran q_data_rise integ i(vdd) from=8816.667p to=9916.667p
.endc
.end
