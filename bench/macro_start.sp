Schwa macro: reset and start of the calibration from enable, logic at transistor level

.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc
.include $ROOT/bench/calibration_inputs.inc

* SIMULATOR
* The logic's cell nodes carry only device capacitance, and Newton stalls on
* them at the clock edges ("timestep too small"). On the extracted macro 1 fF
* from every node to ground still stopped at 105 us, and 10 fF carries the run
* through to 200 us, where a run to 300 us stopped at 235 us on clk. The shunt
* loads the analog nodes as well, which this start-up testbench accepts.
.options cshunt=1e-14
.csparam supply = {vdd}

* DEVICE AND ADC LOAD
Xdut vdd 0 sin vcm ibias en clk gain2 gain1 gain0 out done schwa_pga
Xadc out vdd 0 schwa_adc_load

.control
save v(en) v(out) v(vcm) v(done) v(xdut.cal) v(xdut.t5) v(xdut.t4) i(Vdd)
tran 0.1u 200u 0 0.5u

* EDGES
* With the co-simulated logic the trial bit t5 rises 75 us after en and cal
* 155 us after en, the end of the first follower phase.
let half = supply / 2
let t_en = -1
let t_trial = -1
let t_cal = -1
meas tran t_en when v(en) = $&half rise = 1
meas tran t_trial when v(xdut.t5) = $&half rise = 1
meas tran t_cal when v(xdut.cal) = $&half rise = 1
if t_en < 0
  echo "error: en never rose"
  quit
end
if t_trial > t_en
  let trial_after_en_us = (t_trial - t_en) * 1e6
  echo "trial_after_en_us = $&trial_after_en_us"
end
if t_cal > t_en
  let cal_after_en_us = (t_cal - t_en) * 1e6
  echo "cal_after_en_us = $&cal_after_en_us"
end

* RESET STATE AND PRE-TRIM OFFSET
* Before en, t4 and done must sit low and the supply current is the
* power-down current. The pre-trim offset is out less vcm over the last 50 us
* of the first follower phase, at trial code 32.
let t_before = t_en - 1e-6
meas tran t4_before find v(xdut.t4) at = $&t_before
meas tran done_before find v(done) at = $&t_before
meas tran supply_before find i(Vdd) at = $&t_before
let outputs_high_before_en = (t4_before gt half) + (done_before gt half)
let powerdown_ua = -supply_before * 1e6
echo "outputs_high_before_en = $&outputs_high_before_en"
echo "powerdown_ua = $&powerdown_ua"
if t_cal > t_en
  let t_from = t_cal - 50e-6
  let t_to = t_cal - 0.5e-6
  let offset = v(out) - v(vcm)
  meas tran pretrim avg offset from = $&t_from to = $&t_to
  let pretrim_mv = pretrim * 1e3
  echo "pretrim_mv = $&pretrim_mv"
end
rusage time > rusage.txt
.endc
.end
