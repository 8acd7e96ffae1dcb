* Schwa core alone with an ideal feedback of 1/gain, loop broken at the inverting gate of the pair

.include $ROOT/bench/adc_load.inc

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 200

* BIAS
* The bias block stays a schematic, so the core's own row takes its gates
* from the bias block's reference and cascode legs, rebuilt here with ideal
* 0.1 uA sinks in place of the NMOS mirror.
XMP1 reference_source pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
XMP1C pbias pcas reference_source vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMP2 pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=15u ng=1 m=1
Ireference pbias 0 {ibias / 10}
Icascode pcas 0 {ibias / 10}

* LOGIC LEVELS
* trim at mid code, search low
Rsearch search 0 1k
Rt5 vdd t5 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

* CORE WITH THE ADC LOAD AND AN IDEAL FEEDBACK DIVIDER
Xcore vdd 0 vcm inn_core out vcm pbias pcas t5 t4 t3 t2 t1 t0 search schwa_core
Xadc out vdd 0 schwa_adc_load
Efeedback feedback vcm out vcm {1 / gain}

* LOOP BREAK
* Both injections stay at zero for the operating point, so the loop is
* closed at DC.
Vprobe feedback inn_core dc 0 ac 1
Iinject 0 inn_core dc 0 ac 0

.control
* Middlebrook's double injection, as in the whole-circuit loop testbench
ac dec 20 0.01 100meg
let tv = -v(feedback) / v(inn_core)
alter vprobe acmag = 0
alter iinject acmag = 1
ac dec 20 0.01 100meg
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi

* FIGURES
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
.endc
.end
