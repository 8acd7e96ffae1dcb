Schwa overload recovery at gain 16, from the top rail

.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc

* TIMING
* sin sits at vcm + 10 mV, is driven to vcm + 100 mV for 5 ms, then returns
.param t_over = 50u
.param t_step = 5.05m
.param t_stop = 8.05m
.param t_edge = 100n
.csparam t_step = {t_step}
.csparam t_stop = {t_stop}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 200
Vsin sin_src 0 PWL(0 {vcm + 0.01} {t_over} {vcm + 0.01} {t_over + t_edge} {vcm + 0.1}
+ {t_step} {vcm + 0.1} {t_step + t_edge} {vcm + 0.01})
Rsin sin_src sin 10k

* LOGIC LEVELS THROUGH 1 KOHM
Rhigh logic_high vdd 1k
Rlow logic_low 0 1k

* BIAS, CORE AT MID CODE, LADDER AT GAIN 16, INPUT ON SIN
* The trim stays at mid code, because a calibration would add 2 ms of run
* with the logic, and the recovery is measured against the final value of
* the same die.
Xbias vdd 0 ibias logic_high pbias pcas schwa_bias
Xcore vdd 0 inp inn out vcm pbias pcas logic_high logic_low logic_low logic_low logic_low logic_low logic_low schwa_core
Xladder vdd 0 out inn inp sin vcm logic_high logic_low logic_low logic_low logic_low logic_low logic_low schwa_ladder
Xadc out vdd 0 schwa_adc_load

* SIMULATOR
* The band is 0.16 mV on an output near 0.56 V, so reltol is tightened and
* the step held to 1 us, which reads within 3% of a run at 0.2 us.
* KLU factors the extracted cells' coupling capacitors two to three times
* faster than the default solver, with the same figures.
.options reltol=1e-5 klu

.control
* FINAL VALUE
* The PWL holds vcm + 10 mV at time zero, so the operating point is the
* state that out must return to. The band is 0.1% of the final signal
* (out - vcm), as for the ready time.
op
let out_final = v(out)
let vcm_final = v(vcm)
let band = 1e-3 * abs(out_final - vcm_final)

* OVERLOAD AND RETURN
save v(out) v(sin) v(vcm)
tran 1u $&t_stop 0 1u
let error = abs(v(out) - op1.out_final)
let t_overload = t_step - 50e-6
meas tran out_overload_v find v(out) at = $&t_overload
let error_end = error[length(error) - 1]

* RECOVERY
* The last crossing of the band after the step ends the recovery. A run
* whose output is still outside the band at the end prints no figure.
if error_end < op1.band
  meas tran t_recovered when error = $&op1.band cross = last from = $&t_step
  let recovery_us = (t_recovered - t_step) * 1e6
  echo "recovery_us = $&recovery_us"
else
  echo "error: out still outside the band at the end of the run"
end
let band_mv = op1.band * 1e3
let final_v = op1.out_final
echo "band_mv = $&band_mv"
echo "final_v = $&final_v"
.endc
.end
