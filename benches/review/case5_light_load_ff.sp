ANT_BUF_X1 droop of floating Y and dyn, 5 fF against 1 fF, ff hot
* run here with the kit's .spiceinit, after signoff extract --to build/extracted: PDK=ihp-sg13g2 ngspice -b case5_light_load_ff.sp

.lib cornerMOSlv.lib mos_ff
.include ../../build/extracted/ANT_BUF_X1.spice
.temp 125

* three 1 ns passes, then 50.5 ns low (Y floats high), 50 ns high in a stop (dyn floats), 50 ns low (Y floats low)
.param vdd=1.32 edge=100p ramp={edge/0.6} h={ramp/2}
.param f3=3n r4={f3+50.5n} f4={r4+50n}

VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {0.5n-h} 0 {0.5n+h} {vdd} {1n-h} {vdd} {1n+h} 0 {1.5n-h} 0 {1.5n+h} {vdd}
+ {2n-h} {vdd} {2n+h} 0 {2.5n-h} 0 {2.5n+h} {vdd} {f3-h} {vdd} {f3+h} 0
+ {r4-h} 0 {r4+h} {vdd} {f4-h} {vdd} {f4+h} 0)
VA A 0 PWL(0 {vdd} {f3+500p} {vdd} {f3+500p+ramp} 0)
XDUT CLK A Y VDD VSS ANT_BUF_X1
CLOAD Y 0 5f

.control
set num_threads=1
set rndseed=1
echo "load_fF y_high_start_V y_high_end_V y_sag_mV dyn_start_V dyn_end_V dyn_sag_mV y_low_start_mV y_low_end_mV droop_pct"
foreach load 5 1
  let load_f = $load * 1e-15
  alter cload = $&load_f
  tran 10p 153.5n

  * each float is read 0.5 ns after its closing edge and again just before the next edge starts
  meas tran rail find v(vdd) at=100p
  meas tran y_high_start find v(y) at=3.5n
  meas tran y_high_end find v(y) at=53.4n
  meas tran dyn_start find v(xdut.dyn) at=54n
  meas tran dyn_end find v(xdut.dyn) at=103.4n
  meas tran y_low_start find v(y) at=104n
  meas tran y_low_end find v(y) at=153.4n
  let y_sag_mv = (y_high_start - y_high_end) * 1e3
  let dyn_sag_mv = (dyn_start - dyn_end) * 1e3
  let y_low_start_mv = y_low_start * 1e3
  let y_low_mv = y_low_end * 1e3
  let droop = (rail - y_high_end) / rail * 100
  if (rail - dyn_end) / rail * 100 > droop
    let droop = (rail - dyn_end) / rail * 100
  end
  if y_low_end / rail * 100 > droop
    let droop = y_low_end / rail * 100
  end
  echo "$load $&y_high_start $&y_high_end $&y_sag_mv $&dyn_start $&dyn_end $&dyn_sag_mv $&y_low_start_mv $&y_low_mv $&droop"
  destroy all
end
.endc

.end
