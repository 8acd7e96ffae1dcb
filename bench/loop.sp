* Schwa loop gain, broken at the inverting gate of the pair

.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc

* CONDITIONS
* Defaults for the rows that set neither. signoff writes its at values as
* .param lines both above and below the deck, and ngspice keeps the last
* definition, so a row's value replaces these. level = 0 leaves sin at vcm,
* as the locked rows run it. A positive level puts out at that many volts
* (sin follows it at gain 1), reached by trimming sin below.
.param adc_closed = 1
.param level = 0
.param source_resistance = 10k
.csparam level = {level}
.csparam gain = {gain}

* SUPPLY, BIAS AND REFERENCES
Vdd vdd 0 {vdd}
Xibias vdd ibias schwa_ibias_source
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 200
Vsin sin_source 0 {level > 0 ? vcm + (level - vcm) / gain : vcm}
Rsin sin_source sin {source_resistance}

* LOGIC LEVELS
Ren vdd en 1k
Rcal cal 0 1k
Rfollow follow 0 1k
Rsearch search 0 1k
Rt5 vdd t5 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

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

* AMPLIFIER
Xbias vdd 0 ibias en pbias pcas schwa_bias
Xcore vdd 0 inp inn_core out vcm pbias pcas t5 t4 t3 t2 t1 t0 search schwa_core
Xladder vdd 0 out inn_ladder inp sin vcm tap4 tap3 tap2 tap1 tap0 cal follow schwa_ladder
Xadc out vdd 0 schwa_adc_load closed={adc_closed}

* LOOP BREAK
* The probe carries the voltage injection and Iinject the current injection.
* Both stay at zero for the operating point, so the loop is closed at DC.
Vprobe inn_ladder inn_core dc 0 ac 1
Iinject 0 inn_core dc 0 ac 0

* SIMULATOR
* KLU factors the extracted cells' coupling capacitors faster than the
* default solver, with the same figures.
.options klu

.control
* SIGNAL LEVEL
* The amplifier's offset moves out by gain times its offset, so sin is
* trimmed once from the first operating point to put out at the level.
if level > 0
  op
  let sin_trimmed = v(sin_source) + (level - v(out)) / gain
  alter vsin dc = $&sin_trimmed
  op
  let out_v = v(out)
  echo "out_v = $&out_v"
end

* The loop gain follows Middlebrook's double injection: tv from the voltage
* run, ti from the current run, then T = (tv ti - 1) / (tv + ti + 2).
* The level's operating points shift the plot numbers, so the voltage run
* is kept by name.
ac dec 20 0.01 100meg
let tv = -v(inn_ladder) / v(inn_core)
set voltage_run = $curplot
alter vprobe acmag = 0
alter iinject acmag = 1
ac dec 20 0.01 100meg
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_db = db(loop)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi

* FIGURES
* The dominant pole lies near 100 Hz, so 0.1 Hz reads the DC loop gain.
meas ac a0_db find loop_db at = 0.1
meas ac fu when loop_db = 0 fall = 1
meas ac phase_fu find loop_phase when loop_db = 0 fall = 1
meas ac mag_100k find loop_mag at = 100e3
let pm_deg = 180 + phase_fu
let fu_mhz = fu / 1e6
let gbw_mhz = mag_100k * 100e3 / 1e6

* GAIN MARGIN
* Read where the phase first falls through -180 deg. A loop whose phase
* stays above -180 deg up to 100 MHz has no such point, and prints 99 dB
* in its place. The measure runs only when the sweep shows a crossing, so
* a crossing that it misses leaves the figure unset and voids the run.
let phase_min = vecmin(loop_phase)
if phase_min > -180
  let gain_margin_db = 99
else
  meas ac loop_180_db find loop_db when loop_phase = -180 fall = 1
  let gain_margin_db = -loop_180_db
end
echo "a0_db = $&a0_db"
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_margin_db = $&gain_margin_db"

* loop gain and phase for the datasheet's plot
wrdata loop.dat loop_db loop_phase
.endc
