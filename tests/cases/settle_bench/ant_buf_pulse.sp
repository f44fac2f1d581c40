ANT_BUF_X1 with CLK high for min_pulse_width_high, second simulation for tests/test_settle.py
* CLK: 300 ps 20-80 % edges (500 ps ramps), rising 50 % points at 500 + 1000 k ps, four pulses
* high for @HIGH@ (xa) and @SHORT@ (xb) from 50 % to 50 %. Each high must be at most 500 ps: the
* pulse is cut flat where its two ramps meet, at high/500p of VDD, and keeps its 50 % points. The
* flat top starts 1 fs early so that the PWL times still increase at a high of 500 ps.
* A: 100 ps edges at 250, 1250, 2250 and 3250 ps, as in ant_buf_settle.sp: a pass, a stop, then
* the pass in which Y rises (CLK rising at 2500 ps) and the stop in which it falls (3500 ps)
* Y at @LOAD@ on both
.include @HEADER@
.include @NETLIST@
.param ha=@HIGH@ hb=@SHORT@ ramp=500e-12 half=250e-12
.param topa={vdd*ha/ramp} topb={vdd*hb/ramp}
Vdd vdd 0 {vdd}
Vclka clka 0 PWL(0 0
+ {0.5e-9-half} 0 {0.5e-9+ha-half-1e-15} {topa} {0.5e-9+half} {topa} {0.5e-9+ha+half} 0
+ {1.5e-9-half} 0 {1.5e-9+ha-half-1e-15} {topa} {1.5e-9+half} {topa} {1.5e-9+ha+half} 0
+ {2.5e-9-half} 0 {2.5e-9+ha-half-1e-15} {topa} {2.5e-9+half} {topa} {2.5e-9+ha+half} 0
+ {3.5e-9-half} 0 {3.5e-9+ha-half-1e-15} {topa} {3.5e-9+half} {topa} {3.5e-9+ha+half} 0)
Vclkb clkb 0 PWL(0 0
+ {0.5e-9-half} 0 {0.5e-9+hb-half-1e-15} {topb} {0.5e-9+half} {topb} {0.5e-9+hb+half} 0
+ {1.5e-9-half} 0 {1.5e-9+hb-half-1e-15} {topb} {1.5e-9+half} {topb} {1.5e-9+hb+half} 0
+ {2.5e-9-half} 0 {2.5e-9+hb-half-1e-15} {topb} {2.5e-9+half} {topb} {2.5e-9+hb+half} 0
+ {3.5e-9-half} 0 {3.5e-9+hb-half-1e-15} {topb} {3.5e-9+half} {topb} {3.5e-9+hb+half} 0)
Va a 0 PWL(0 0 166.667p 0 333.333p {vdd} 1166.667p {vdd} 1333.333p 0 2166.667p 0
+ 2333.333p {vdd} 3166.667p {vdd} 3333.333p 0)
Xa clka a ya vdd 0 ANT_BUF_X1
Ca ya 0 @LOAD@
Xb clkb a yb vdd 0 ANT_BUF_X1
Cb yb 0 @LOAD@
.option reltol=1e-4 trtol=1
.meas tran clka_rise find v(clka) at=2.5e-9
.meas tran clka_fall find v(clka) at={3.5e-9+ha}
.meas tran clka_top max v(clka) from=3e-9 to=4.5e-9
.meas tran clkb_rise find v(clkb) at=2.5e-9
.meas tran clkb_fall find v(clkb) at={3.5e-9+hb}
.meas tran ya_rise find v(ya) at={2.5e-9+ha}
* a 500 ps high leaves no time between CLK's fall and the next rise: the window keeps 1 ps
.meas tran ya_held min v(ya) from={2.5e-9+ha+half} to={3.5e-9-half+1e-12}
.meas tran ya_fall find v(ya) at={3.5e-9+ha}
.meas tran ya_float max v(ya) from={3.5e-9+ha+half} to=5e-9
.meas tran yb_rise find v(yb) at={2.5e-9+hb}
.meas tran yb_held min v(yb) from={2.5e-9+hb+half} to={3.5e-9-half+1e-12}
.meas tran yb_fall find v(yb) at={3.5e-9+hb}
.meas tran yb_float max v(yb) from={3.5e-9+hb+half} to=5e-9
.control
set num_threads=1
tran 0.1p 5000p 0 1p
.endc
.end
