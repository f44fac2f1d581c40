ANT_AND2_X1 energy of CLK in a pass after a stop and a pass after a pass, second simulation for tests/test_energy_decks.py
* CLK: 100 ps 20-80 % edges (166.67 ps ramps), 1166.67 ps phases, rising at 1166.67 ps and
* every 2333.33 ps after it
* A and B: high at 583.33, low at 2916.67 and high again at 5250 ps: a pass, a stop, then the
* pass after a stop in which Y rises (CLK rising at 5833.33 ps), a pass after a pass (CLK rising
* at 8166.67 ps) and one more pass, so that no window holds a data edge
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 1.2
Vclk clk 0 PULSE(0 1.2 1083.333p 166.667p 166.667p 1000p 2333.333p 5)
Va a 0 PWL(0 0 500p 0 666.667p 1.2 2833.333p 1.2 3000p 0 5166.667p 0 5333.333p 1.2)
Vb b 0 PWL(0 0 500p 0 666.667p 1.2 2833.333p 1.2 3000p 0 5166.667p 0 5333.333p 1.2)
Xdut clk a b y vdd 0 ANT_AND2_X1
Cload y 0 @LOAD@
* largest step 1 ps, a tenth of the characteriser's: at 10 ps these windows read up to
* 0.04 fJ low at 1 fF
.option reltol=1e-4 trtol=1
.control
set num_threads=1
tran 0.1p 11000p 0 1p
meas tran q_rise_cycle integ i(vdd) from=5750p to=8083.333p
meas tran q_again_rise integ i(vdd) from=8083.333p to=9250p
meas tran q_again_fall integ i(vdd) from=9250p to=10416.667p
meas tran q_again_cycle integ i(vdd) from=8083.333p to=10416.667p
.endc
.end
