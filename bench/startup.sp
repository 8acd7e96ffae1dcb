Schwa whole circuit: supply ramp with en low, then calibration from enable

.include $ROOT/circuit/schwa_pga.spice
.include $ROOT/circuit/schwa_digital.spice
.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc
.model schwa_cal_logic d_cosim simulation="$ROOT/build/cosim/schwa_cal_scrambled.so"

* TIMING
* vdd ramps up to 20 us and en rises at 40 us. The input program is the
* calibration testbench's, 20 us later.
.param t_ramp = 20u
.param t_en = 40u
.param t_sin = 2.17m
.param t_g1 = 2.27m
.param t_g2 = 2.33m
.param t_g4 = 2.39m
.param t_g8 = 2.45m

* SUPPLY AND BIAS
* The bias current, vcm and sin come up with the supply, as they would from
* a host on the same rail.
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
Vcm vcm_src 0 PWL(0 0 {t_ramp} {vcm})
Rcm vcm_src vcm 200
Vsin sin_src 0 PWL(0 0 {t_ramp} {vcm + 0.02} {t_sin} {vcm + 0.02} {t_sin + 1u} {vcm} {t_g1} {vcm} {t_g1 + 1u} {vcm + 0.02})
Rsin sin_src sin 10k

* PINS
* clk runs from 5 us. en never falls in this run, so the co-simulated logic
* takes its reset from the clk edges that arrive while en is low.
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
Xdut vdd 0 sin vcm ibias en clk gain2 gain1 gain0 out done schwa_pga
Xadc out vdd 0 schwa_adc_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(vcm) v(sin) v(vdd) v(en) v(done) v(gain2) v(gain1) v(gain0) i(Vdd) v(xdut.cal) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.xlogic.done_a)
tran 0.1u 2.51m 0 0.5u

* POWER-UP STATE
* The logic's done must start high and be low again before en rises, or the
* run shows no reset; then no waveform file is written and the figures fail.
meas tran done_at_start find v(xdut.xlogic.done_a) at = 2u
meas tran done_before_enable find v(xdut.xlogic.done_a) at = 39u
let scrambled = 0
if done_at_start > 0.5
  if done_before_enable < 0.5
    let scrambled = 1
  end
end
if scrambled
  wrdata calibration.dat v(out) v(vcm) v(sin) v(vdd) v(en) v(done) v(gain2) v(gain1) v(gain0) i(Vdd) v(xdut.cal) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
else
  echo "startup: done_a read $&done_at_start V at 2 us and $&done_before_enable V at 39 us, so the logic did not start away from reset or was not reset"
end
rusage time > rusage.txt
.endc
.end
