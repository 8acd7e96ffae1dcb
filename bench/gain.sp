Schwa gain error at gain 16, closed loop through the ladder

.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 200
Vsin sin_src 0 {vcm}
Rsin sin_src sin 10k

* LOGIC LEVELS THROUGH 1 KOHM
Rhigh logic_high vdd 1k
Rlow logic_low 0 1k

* BIAS, CORE AT MID CODE, LADDER AT GAIN 16, INPUT ON SIN
Xbias vdd 0 ibias logic_high pbias pcas schwa_bias
Xcore vdd 0 inp inn out vcm pbias pcas logic_high logic_low logic_low logic_low logic_low logic_low logic_low schwa_core
Xladder vdd 0 out inn inp sin vcm logic_high logic_low logic_low logic_low logic_low logic_low logic_low schwa_ladder
Xadc out vdd 0 schwa_adc_load

.control
op

* every device at sin = vcm, beside the log, for the operating-point listing
show all : ids gm gds vds > operating_point.txt

let out_low = v(out)
let sin_low = v(sin)
let vcm_low = v(vcm)
let sin_high = sin_low + 0.02
alter Vsin dc = $&sin_high
op
let gain = (v(out) - op1.out_low) / (v(sin) - op1.sin_low)
let error_pct = (gain / 16 - 1) * 100
let out_offset_mv = (op1.out_low - op1.vcm_low) * 1e3
echo "error_pct = $&error_pct"
echo "gain_vv = $&gain"
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
