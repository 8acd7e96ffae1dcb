Schwa whole circuit: calibration from enable, then gain 16 and gains 1 to 8

.include $ROOT/circuit/schwa_pga.spice
.include $ROOT/circuit/schwa_digital.spice
.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc
.include $ROOT/bench/calibration_inputs.inc
.model schwa_cal_logic d_cosim simulation="$ROOT/build/cosim/schwa_cal.so"

* DEVICE AND ADC LOAD
Xdut vdd 0 sin vcm ibias en clk gain2 gain1 gain0 out done schwa_pga
Xadc out vdd 0 schwa_adc_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(vcm) v(sin) v(vdd) v(en) v(done) v(gain2) v(gain1) v(gain0) i(Vdd) v(xdut.cal) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
tran 0.1u 2.49m 0 0.5u
wrdata calibration.dat v(out) v(vcm) v(sin) v(vdd) v(en) v(done) v(gain2) v(gain1) v(gain0) i(Vdd) v(xdut.cal) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
rusage time > rusage.txt
.endc
.end
