ANT_BUF_X1 hold against the closing CLK edge, tt
* run here with the kit's .spiceinit, after signoff extract --to build/extracted: PDK=ihp-sg13g2 ngspice -b case1_closing_edge.sp

.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/ANT_BUF_X1.spice
.temp 25

* shift is A's 50 % point less the third falling CLK 50 % point (3 ns)
.param vdd=1.2 edge=100p ramp={edge/0.6} period=1n shift=0

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {period/2-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
VA A 0 PULSE(0 {vdd} {3*period+shift-ramp/2} {ramp} {ramp} 10n 20n)
XDUT CLK A Y VDD VSS ANT_BUF_X1
CLOAD Y 0 5f

.control
set num_threads=1
set rndseed=1
echo "shift_ps dyn_min_V y_peak_V y_held_V verdict"
foreach shift -200 -150 -125 -100 -75 -50 -25 0 25 50 100
  let shift_s = $shift * 1e-12
  alterparam shift = $&shift_s
  reset
  tran 1p 3.45n

  * Y is read at 3.4 ns, while it still floats and before the next rising edge starts
  meas tran dyn_min min v(xdut.dyn) from=2.5n to=3.4n
  meas tran y_peak max v(y) from=2.5n to=3.4n
  meas tran y_held find v(y) at=3.4n
  meas tran rail find v(vdd) at=100p
  set verdict = correct
  if y_held > 0.1 * rail
    set verdict = corrupt
  end
  if y_held > 0.5 * rail
    set verdict = wrong
  end
  echo "$shift $&dyn_min $&y_peak $&y_held $verdict"
  destroy all
end
.endc

.end
