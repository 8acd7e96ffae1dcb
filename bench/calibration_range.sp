Schwa whole circuit: calibration against an offset injected at the pair's gate

.include $ROOT/circuit/schwa_digital.spice
.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc
.include $ROOT/bench/calibration_inputs.inc
.model schwa_cal_logic d_cosim simulation="$ROOT/build/cosim/schwa_cal.so"

* TOP LEVEL WITH AN INJECTED OFFSET
* Blocks and nets as in schwa_pga, except that Vinject lies between the input
* select and the pair's non-inverting gate, so the search must cancel the
* injected offset as well as the die's own.
.subckt schwa_pga_injected vdd vss sin vcm ibias en clk gain2 gain1 gain0 out done
Xenbuf en_buf en vdd vss sg13g2_buf_1
Xbias vdd vss ibias en_buf pbias pcas schwa_bias
Xcore vdd vss inp_gate inn out vcm pbias pcas t5 t4 t3 t2 t1 t0 follow schwa_core
Vinject inp_gate inp {injected_mv / 1000}
Xladder vdd vss out inn inp sin vcm tap4 tap3 tap2 tap1 tap0 cal follow schwa_ladder
Xcomp vdd vss out vcm strobe dec schwa_comparator
Xlogic vdd vss en clk gain2 gain1 gain0 dec t5 t4 t3 t2 t1 t0
+ tap4 tap3 tap2 tap1 tap0 follow cal strobe done schwa_digital
.ends

* DEVICE AND ADC LOAD
Xdut vdd 0 sin vcm ibias en clk gain2 gain1 gain0 out done schwa_pga_injected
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
