ANT_OR2_X1 shortest CLK low phase after a pass, tt
* run here with the kit's .spiceinit, after signoff extract --to build/extracted: PDK=ihp-sg13g2 ngspice -b case4_precharge_low.sp

.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/ANT_OR2_X1.spice
.temp 25

* 50 % points: rises r1 to r4, falls f1 to f4; only the low phase before r4 is swept
.param vdd=1.2 edge=30p ramp={edge/0.6} high=500p low=500p
.param r1=300p f1={r1+high} r2={f1+500p} f2={r2+high} r3={f2+500p} f3={r3+high}
.param r4={f3+low} f4={r4+high} h={ramp/2}

VDD VDD 0 {vdd}
VSS VSS 0 0

* At 50 ps low the two ramps meet with no flat bottom, so max() keeps the PWL times rising.
VCLK CLK 0 PWL(0 0 {r1-h} 0 {r1+h} {vdd} {f1-h} {vdd} {f1+h} 0 {r2-h} 0 {r2+h} {vdd}
+ {f2-h} {vdd} {f2+h} 0 {r3-h} 0 {r3+h} {vdd} {f3-h} {vdd} {f3+h} 0
+ {max(r4-h, f3+h+1p)} 0 {r4+h} {vdd} {f4-h} {vdd} {f4+h} 0)

* A rises for the pass in cycle 3 and falls with its closing edge, once dyn has discharged
VA A 0 PWL(0 0 {f2+200p-h} 0 {f2+200p+h} {vdd} {f3-h} {vdd} {f3+h} 0)
VB B 0 0
XDUT CLK A B Y VDD VSS ANT_OR2_X1
CLOAD Y 0 5f

.control
set num_threads=1
set rndseed=1
echo "low_ps dyn_at_rise_V dyn_min_stop_V y_end_stop_V y_peak_stop_V verdict"
foreach low 500 300 200 150 100 70 60 50
  let low_s = $low * 1e-12
  alterparam low = $&low_s
  reset
  * f3 is 2.8 ns
  let r4 = 2.8e-9 + low_s
  let f4 = r4 + 500e-12
  let y_at = f4 - 25e-12
  tran 1p $&f4

  meas tran dyn_at_rise find v(xdut.dyn) at=$&r4
  meas tran dyn_min_stop min v(xdut.dyn) from=$&r4 to=$&y_at
  meas tran y_end_stop find v(y) at=$&y_at
  meas tran y_peak_stop max v(y) from=$&r4 to=$&y_at
  meas tran rail find v(vdd) at=100p
  set verdict = correct
  if y_end_stop > 0.1 * rail
    set verdict = corrupt
  end
  if y_end_stop > 0.5 * rail
    set verdict = wrong
  end
  echo "$low $&dyn_at_rise $&dyn_min_stop $&y_end_stop $&y_peak_stop $verdict"
  destroy all
end
.endc

.end
