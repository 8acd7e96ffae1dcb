Schwa input noise at gain 16, from .noise

.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 200
Vsin sin_src 0 DC {vcm} AC 1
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
* spot figure, referred to the source behind the 10 kOhm
noise v(out) Vsin lin 1 10k 10k 1
let vn_10k_nv = inoise_spectrum * 1e9
echo "vn_10k_nv = $&vn_10k_nv"

* every device's contribution at 10 kHz, kept beside the log
print all > noise_contributions.txt

* input noise spectrum for the datasheet's plot
* The spectra are the plot before the integrated one that is left current.
noise v(out) Vsin dec 10 1 1meg
setplot previous
wrdata noise_spectrum.dat inoise_spectrum
.endc
.end
