Schwa whole circuit: calibration against an offset injected at the pair's gate

.include $ROOT/circuit/schwa_digital.spice
.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc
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

* TIMING
.param t_ramp = 10u
.param t_en = 20u
.param t_sin = 2.15m
.param t_g1 = 2.25m
.param t_g2 = 2.31m
.param t_g4 = 2.37m
.param t_g8 = 2.43m

* SUPPLY AND BIAS
* The run starts from a supply ramp with en low, the order the pins ask for.
* Every node then starts at zero, so the operating point needs no stepping,
* where the powered-down circuit at full supply left ngspice's gmin and
* source stepping without a solution at slow_cold.
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
Vcm vcm_src 0 PWL(0 0 {t_ramp} {vcm})
Rcm vcm_src vcm 200
Vsin sin_src 0 PWL(0 0 {t_ramp} {vcm + 0.02} {t_sin} {vcm + 0.02} {t_sin + 1u} {vcm} {t_g1} {vcm} {t_g1 + 1u} {vcm + 0.02})
Rsin sin_src sin 10k

* PINS
Ven en_src 0 PWL(0 0 {t_en} 0 {t_en + 10n} {vdd})
Ren en_src en 1k
Vclk clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclk clk_src clk 1k
Vg2 g2_src 0 PWL(0 {vdd} {t_g1} {vdd} {t_g1 + 10n} 0)
Vg1 g1_src 0 PWL(0 0 {t_g4} 0 {t_g4 + 10n} {vdd})
Vg0 g0_src 0 PWL(0 0 {t_g2} 0 {t_g2 + 10n} {vdd} {t_g4} {vdd} {t_g4 + 10n} 0 {t_g8} 0 {t_g8 + 10n} {vdd})
Rg2 g2_src gain2 1k
Rg1 g1_src gain1 1k
Rg0 g0_src gain0 1k

* SIMULATOR
* KLU orders the extracted resistor bodies' coupling capacitors with little
* fill-in, where Sparse 1.3 took two thirds of the run factoring them.
.options reltol=1e-4 klu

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
