* Schwa trim DAC, all 64 codes with the core as a unity-gain follower
.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 200
Xibias vdd ibias schwa_ibias_source
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* CIRCUIT
Xbias vdd 0 ibias en pbias pcas schwa_bias
Xcore vdd 0 vcm out out vcm pbias pcas t5 t4 t3 t2 t1 t0 search schwa_core
Xadc out vdd 0 schwa_adc_load

* CODE AND SEARCH LEVELS
* A binary counter of pulse sources steps through the 64 codes, 20 us a code
* after 300 us of start-up, and search is raised for the second half of code 31.
Vt0 t0_drive 0 PULSE(0 {vdd} 320u 10n 10n 19.99u 40u)
Vt1 t1_drive 0 PULSE(0 {vdd} 340u 10n 10n 39.99u 80u)
Vt2 t2_drive 0 PULSE(0 {vdd} 380u 10n 10n 79.99u 160u)
Vt3 t3_drive 0 PULSE(0 {vdd} 460u 10n 10n 159.99u 320u)
Vt4 t4_drive 0 PULSE(0 {vdd} 620u 10n 10n 319.99u 640u)
Vt5 t5_drive 0 PULSE(0 {vdd} 940u 10n 10n 639.99u 1280u)
Rt5 t5_drive t5 1k
Rt4 t4_drive t4 1k
Rt3 t3_drive t3 1k
Rt2 t2_drive t2 1k
Rt1 t1_drive t1 1k
Rt0 t0_drive t0 1k
Vsearch search_drive 0 PWL(0 0 930u 0 930.01u {vdd} 940u {vdd} 940.01u 0)
Rsearch search_drive search 1k

* A step is 0.4 mV on a node near 0.4 V, so reltol is tightened. Each code is read
* from one transient rather than 64 operating points, because a mismatch seed at
* slow_cold found one code only through ngspice's transient fallback, 16 steps
* off, and a transient settles from wherever its start left the reference.
.options reltol=1e-4
.csparam vdd_level = {vdd}

.control
set num_threads=1
save v(out) v(vcm)
tran 0.2u 1.58m 0 1u

* CODE SWEEP, SEARCH LOW, READ 9.5 US INTO EACH CODE
let trim = vector(64)
let code = 0
while code < 64
  let t_read = 300e-6 + code * 20e-6 + 9.5e-6
  meas tran out_read find v(out) at=$&t_read
  meas tran vcm_read find v(vcm) at=$&t_read
  let trim[code] = (out_read - vcm_read) * 1000
  let code = code + 1
end

let lsb_mv = (trim[0] - trim[63]) / 63
let mid = (trim[31] + trim[32]) / 2
let span_mv = trim[0] - mid
if mid - trim[63] < span_mv
  let span_mv = mid - trim[63]
end
let code0_mv = trim[0]
let code63_mv = trim[63]
let steps = (trim[0,62] - trim[1,63]) / lsb_mv - 1
let step_error_max = vecmax(abs(steps))

* Code of the worst step, the upper code of the pair, so a step that lands
* where the most significant units switch reads 32, 16 or 48.
let step_error_code = 1
let step = 0
while step < 63
  if abs(steps[step]) >= step_error_max
    let step_error_code = step + 1
    break
  end
  let step = step + 1
end
echo "lsb_mv = $&lsb_mv"
echo "span_mv = $&span_mv"
echo "code0_mv = $&code0_mv"
echo "code63_mv = $&code63_mv"
echo "mid_code_mv = $&mid"
echo "step_error_max = $&step_error_max"
echo "step_error_code = $&step_error_code"

* HALF STEP AT CODE 31, SEARCH HIGH
meas tran out_search find v(out) at=939.5e-6
meas tran vcm_search find v(vcm) at=939.5e-6
let half_step_mv = (out_search - vcm_search) * 1000 - trim[31]
let half_step_ratio = half_step_mv / lsb_mv
echo "half_step_mv = $&half_step_mv"
echo "half_step_ratio = $&half_step_ratio"

* CODE KEPT BY THE SEARCH
* A trial bit is kept while out stays above vcm with the half step on, so the
* kept code is the one nearest to zero offset, as in the calibration.
let code_kept = 0
let weight = 32
while weight >= 1
  let trial = code_kept + weight
  if trim[trial] + half_step_mv > 0
    let code_kept = trial
  end
  let weight = weight / 2
end
let offset_kept_mv = trim[code_kept]
echo "code_kept = $&code_kept"
echo "offset_kept_mv = $&offset_kept_mv"

* KEPT CODE HELD OVER TEMPERATURE
* Each bit source is held at the kept code's level from time zero, and search
* stays low, because its pulse comes long after these runs end. Each run
* settles for as long as the sweep's start-up before it is read.
let level = vdd_level * (floor(code_kept / 32) - 2 * floor(code_kept / 64))
alter @vt5[pulse] = [ $&level $&level 0 10n 10n 1 2 ]
let level = vdd_level * (floor(code_kept / 16) - 2 * floor(code_kept / 32))
alter @vt4[pulse] = [ $&level $&level 0 10n 10n 1 2 ]
let level = vdd_level * (floor(code_kept / 8) - 2 * floor(code_kept / 16))
alter @vt3[pulse] = [ $&level $&level 0 10n 10n 1 2 ]
let level = vdd_level * (floor(code_kept / 4) - 2 * floor(code_kept / 8))
alter @vt2[pulse] = [ $&level $&level 0 10n 10n 1 2 ]
let level = vdd_level * (floor(code_kept / 2) - 2 * floor(code_kept / 4))
alter @vt1[pulse] = [ $&level $&level 0 10n 10n 1 2 ]
let level = vdd_level * (code_kept - 2 * floor(code_kept / 2))
alter @vt0[pulse] = [ $&level $&level 0 10n 10n 1 2 ]

option temp=-40
tran 0.2u 300u 0 1u
meas tran out_cold find v(out) at=299u
meas tran vcm_cold find v(vcm) at=299u
let offset_cold_mv = (out_cold - vcm_cold) * 1000
echo "offset_cold_mv = $&offset_cold_mv"
set offset_cold = "$&offset_cold_mv"

option temp=27
tran 0.2u 300u 0 1u
meas tran out_room find v(out) at=299u
meas tran vcm_room find v(vcm) at=299u
let offset_room_mv = (out_room - vcm_room) * 1000
echo "offset_room_mv = $&offset_room_mv"
set offset_room = "$&offset_room_mv"

option temp=85
tran 0.2u 300u 0 1u
meas tran out_hot find v(out) at=299u
meas tran vcm_hot find v(vcm) at=299u
let offset_hot_mv = (out_hot - vcm_hot) * 1000
echo "offset_hot_mv = $&offset_hot_mv"

* DRIFT FROM 27 C
let drift_cold_mv = $offset_cold - $offset_room
let drift_hot_mv = offset_hot_mv - $offset_room
let drift_mv = abs(drift_cold_mv)
if abs(drift_hot_mv) > drift_mv
  let drift_mv = abs(drift_hot_mv)
end
echo "drift_cold_mv = $&drift_cold_mv"
echo "drift_hot_mv = $&drift_hot_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
