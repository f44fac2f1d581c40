ANT_BUF_X1 dip of Y in a pass after a pass, 5 fF against 1 fF, tt
* run here with the kit's .spiceinit, after signoff extract --to build/extracted: PDK=ihp-sg13g2 ngspice -b case5_light_load.sp

.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/ANT_BUF_X1.spice
.temp 25

.param vdd=1.2 edge=100p ramp={edge/0.6} period=1n

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
VA A 0 {vdd}
XDUT CLK A Y VDD VSS ANT_BUF_X1
CLOAD Y 0 5f

.control
set num_threads=1
set rndseed=1
echo "load_fF y_before_V y_min_V dip_pct dyn_fall_ps y_leaves_ps"
foreach load 5 1
  let load_f = $load * 1e-15
  alter cload = $&load_f
  tran 1p 3n

  * third pass, CLK rising 50 % point at 2.5 ns
  meas tran rail find v(vdd) at=100p
  meas tran y_before find v(y) at=2.3n
  meas tran y_min min v(y) from=2.3n to=2.95n
  meas tran dyn_fall trig v(clk) val=0.6 rise=3 targ v(xdut.dyn) val=0.6 fall=3
  * hold margin of a sampler on Y at this edge: CLK 50 % to Y under 0.9 VDD
  meas tran y_leaves trig v(clk) val=0.6 td=2.3n rise=1 targ v(y) val=1.08 td=2.3n fall=1
  let dip_pct = (rail - y_min) / rail * 100
  let dyn_fall_ps = dyn_fall * 1e12
  let y_leaves_ps = y_leaves * 1e12
  echo "$load $&y_before $&y_min $&dip_pct $&dyn_fall_ps $&y_leaves_ps"
  destroy all
end
.endc

.end
