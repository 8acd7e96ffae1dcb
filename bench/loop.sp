* Schwa loop gain, broken at the inverting gate of the pair

.include $ROOT/bench/adc_load.inc

* SUPPLY, BIAS AND REFERENCES
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 200
Vsin sin_source 0 {vcm}
Rsin sin_source sin 10k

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
Xadc out vdd 0 schwa_adc_load

* LOOP BREAK
* The probe carries the voltage injection and Iinject the current injection.
* Both stay at zero for the operating point, so the loop is closed at DC.
Vprobe inn_ladder inn_core dc 0 ac 1
Iinject 0 inn_core dc 0 ac 0

.control
* The loop gain follows Middlebrook's double injection: tv from the voltage
* run, ti from the current run, then T = (tv ti - 1) / (tv + ti + 2).
ac dec 20 0.01 100meg
let tv = -v(inn_ladder) / v(inn_core)
alter vprobe acmag = 0
alter iinject acmag = 1
ac dec 20 0.01 100meg
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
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
echo "a0_db = $&a0_db"
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
echo "gbw_mhz = $&gbw_mhz"

* loop gain and phase for the datasheet's plot
wrdata loop.dat loop_db loop_phase
.endc
