Schwa signal range at one gain, DC sweep of sin

.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc

* SWEEP
* One step moves out by about 4 mV at every gain, and the sweep runs out
* into both rails.
.param sweep_low = {max(0, vcm - 0.5 / gain)}
.param sweep_high = {min(vdd, vcm + vdd / gain)}
.param sweep_step = {4m / gain}
.csparam sweep_low = {sweep_low}
.csparam sweep_high = {sweep_high}
.csparam sweep_step = {sweep_step}
.csparam gain = {gain}
.csparam vdd = {vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 200
Vsin sin_src 0 {vcm}
Rsin sin_src sin 10k

* LOGIC LEVELS
Rhigh logic_high vdd 1k
Rlow logic_low 0 1k

* GAIN TAPS
Vtap0 tap0_level 0 {gain == 1 ? vdd : 0}
Vtap1 tap1_level 0 {gain == 2 ? vdd : 0}
Vtap2 tap2_level 0 {gain == 4 ? vdd : 0}
Vtap3 tap3_level 0 {gain == 8 ? vdd : 0}
Vtap4 tap4_level 0 {gain == 16 ? vdd : 0}
Rtap0 tap0_level tap0 1k
Rtap1 tap1_level tap1 1k
Rtap2 tap2_level tap2 1k
Rtap3 tap3_level tap3 1k
Rtap4 tap4_level tap4 1k

* BIAS, CORE AT MID CODE, LADDER AT THE GAIN, INPUT ON SIN
Xbias vdd 0 ibias logic_high pbias pcas schwa_bias
Xcore vdd 0 inp inn out vcm pbias pcas logic_high logic_low logic_low logic_low logic_low logic_low logic_low schwa_core
Xladder vdd 0 out inn inp sin vcm tap4 tap3 tap2 tap1 tap0 logic_low logic_low schwa_ladder
Xadc out vdd 0 schwa_adc_load

* SIMULATOR
* The gain is a difference of 4 mV steps, so every point is solved to a
* few microvolts. A reltol of 1e-6 stopped the sweep at slow_cold and
* gain 2, and 1 mV steps at 1e-5 put a false 1% crossing inside the range.
.options reltol=1e-5 vntol=1e-8

.control
* QUIESCENT POINT
op
let sin_rest = v(sin)
let out_rest = v(out)

* SWEEP
save v(out) v(sin)
dc Vsin $&sweep_low $&sweep_high $&sweep_step
let slope = deriv(v(out)) / deriv(v(sin))
let gain_error = abs(slope / gain - 1)
meas dc error_rest find gain_error at = $&op1.sin_rest

* RANGE
* The range is the run of points around the quiescent point where the
* incremental gain stays within 1% of the nominal gain.
if error_rest < 0.01
  meas dc in_low_v when gain_error = 0.01 cross = last to = $&op1.sin_rest
  meas dc in_high_v when gain_error = 0.01 cross = 1 from = $&op1.sin_rest
  meas dc out_low_v find v(out) at = $&in_low_v
  meas dc out_high_v find v(out) at = $&in_high_v
  let headroom_v = vdd - out_high_v
  let in_span_mv = (in_high_v - in_low_v) * 1e3
  echo "headroom_v = $&headroom_v"
  echo "in_span_mv = $&in_span_mv"
else
  echo "error: incremental gain off by more than 1% at the quiescent point"
end
let error_rest_pct = error_rest * 100
echo "error_rest_pct = $&error_rest_pct"
.endc
.end
