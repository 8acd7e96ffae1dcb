Schwa acquisition time of the ADC hold capacitor after a full discharge
.include $ROOT/bench/ibias_source.inc

* TIMING
* Two samples a period apart. The discharge switch opens t_gap before the
* sampling switch closes and closes again t_gap after it opens.
.param t_settle = 20u
.param t_closed = 200u
.param t_open = 50u
.param t_gap = 0.5u
.param t_edge = 20n
.param t_period = {t_closed + t_open}
.param t_stop = {t_settle + t_period + t_closed + 2u}
.csparam t_stop = {t_stop}
.csparam t_edge = {t_edge}
.csparam t_closed = {t_closed}
.csparam supply = {vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
* sin at vcm + min(0.1 V, 0.32 V / gain) puts out near 0.5 V at gain 1, 0.6 V
* at gain 2 and 0.72 V from gain 4 up
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 200
Vsin sin_src 0 {vcm + min(0.1, 0.32 / gain)}
Rsin sin_src sin 10k

* LOGIC LEVELS THROUGH 1 KOHM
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

* AMPLIFIER, TRIM AT MID CODE
Xbias vdd 0 ibias logic_high pbias pcas schwa_bias
Xcore vdd 0 inp inn out vcm pbias pcas logic_high logic_low logic_low logic_low logic_low logic_low logic_low schwa_core
Xladder vdd 0 out inn inp sin vcm tap4 tap3 tap2 tap1 tap0 logic_low logic_low schwa_ladder

* SWITCH CONTROL THROUGH KIT CELLS
Vsample sample_src 0 PULSE(0 {vdd} {t_settle} {t_edge} {t_edge} {t_closed} {t_period})
Rsample sample_src sample_in 1k
Xsample sample sample_in vdd 0 sg13g2_buf_1
Xsample_b sample_b sample_in vdd 0 sg13g2_inv_1
Vdischarge discharge_src 0 PULSE({vdd} 0 {t_settle - t_gap - t_edge} {t_edge} {t_edge}
+ {t_closed + 2 * t_edge + 2 * t_gap} {t_period})
Rdischarge discharge_src discharge_in 1k
Xdischarge discharge discharge_in vdd 0 sg13g2_buf_1

* SAMPLING SWITCH, HOLD CAPACITOR AND DISCHARGE SWITCH
XMN out sample hold 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP out sample_b hold vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCH hold 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XMD hold discharge 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* SIMULATOR
* The band is 0.15 mV on a hold voltage up to 0.74 V, so reltol is tightened
* and the step held to 50 ns, which reads within 0.1% of a run at 5 ns.
* KLU factors the extracted cells' coupling capacitors two to three times
* faster than the default solver, with the same figures.
.options reltol=1e-5 klu

.control
save v(out) v(hold) v(sample) v(discharge)
tran 50n $&t_stop 0 50n

* SWITCH EDGES
* The first sample follows the operating point. The second, after a whole
* discharge, is the one judged.
let half = supply / 2
let t_break = -1
let t_close = -1
let t_release = -1
meas tran t_break when v(discharge) = $&half fall = 2
meas tran t_close when v(sample) = $&half rise = 2
meas tran t_release when v(sample) = $&half fall = 2
if t_break < 0 or t_close < t_break + t_edge or t_release < t_close + t_closed / 2
  echo "error: switch edges not found or overlapping"
  quit
end

* START AND FINAL VALUE
* Both are read before the gate edges begin, so neither carries the
* switches' charge injection. The final value must match out at rest, just
* before the switch closed, and stay flat over the last quarter of the
* closed phase.
let t_before = t_close - 2 * t_edge
let t_end = t_release - 2 * t_edge
let t_tail = t_end - t_closed / 4
let hold_start = -1
let out_rest = -1
let final_v = -1
meas tran hold_start find v(hold) at = $&t_before
meas tran out_rest find v(out) at = $&t_before
meas tran final_v find v(hold) at = $&t_end
if hold_start < -0.1 or out_rest < 0 or final_v < 0
  echo "error: hold voltage not read"
  quit
end
let band = supply / 4096 / 2
let error = abs(v(hold) - final_v)
let drift = -1
meas tran drift max error from = $&t_tail to = $&t_end
let rest_offset = final_v - out_rest
if drift < 0 or drift > band / 4 or abs(rest_offset) > band / 4
  echo "error: hold voltage not settled at the end of the closed phase"
  quit
end

* ACQUISITION
let error_start = abs(hold_start - final_v)
if error_start < band
  echo "error: no step to acquire"
  quit
end
let t_settled = -1
meas tran t_settled when error = $&band cross = last from = $&t_close to = $&t_end
if t_settled < t_close
  echo "error: hold voltage never entered the band"
  quit
end
let acquisition_us = (t_settled - t_close) * 1e6
let step_v = final_v - hold_start
let drift_uv = drift * 1e6
let rest_offset_uv = rest_offset * 1e6
echo "acquisition_us = $&acquisition_us"
echo "final_v = $&final_v"
echo "step_v = $&step_v"
echo "drift_uv = $&drift_uv"
echo "rest_offset_uv = $&rest_offset_uv"
.endc
.end
