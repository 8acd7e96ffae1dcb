* Schwa bias block, loaded by the core as a unity-gain follower at mid code
.include $ROOT/bench/adc_load.inc
.include $ROOT/bench/ibias_source.inc

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 200
Xibias vdd ibias schwa_ibias_source
Ren vdd en 1k

* CIRCUIT
Xbias vdd 0 ibias en pbias pcas schwa_bias
Xcore vdd 0 vcm out out vcm pbias pcas t5 t4 t3 t2 t1 t0 search schwa_core
Xadc out vdd 0 schwa_adc_load

* CODE 32, SEARCH LOW
Rt5 vdd t5 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rsearch search 0 1k

.control
set num_threads=1
op

* The margin is vds - vdss in units of kT/q. vdss is the PSP model's drain
* saturation voltage from the operating point (vsat is the same difference).
* T is the device temperature tk that PSP reports.
let ut = 8.617333e-5 * @n.xbias.xmn1.nsg13_lv_nmos[tk]

* PIN
let i_pin = v.xibias.vmeter#branch
let i_pin_ua = i_pin * 1e6
let ibias_pin_v = v(ibias)
let ibias_headroom_v = v(vdd) - v(ibias)
let unit_current = i_pin / 10

* LEG CURRENTS
* MN1 feeds the PMOS reference that sets pbias, MN2 the cascode bias.
let mn1_error_pct = (@n.xbias.xmn1.nsg13_lv_nmos[ids] / unit_current - 1) * 100
let mn2_error_pct = (@n.xbias.xmn2.nsg13_lv_nmos[ids] / unit_current - 1) * 100
let mp1_error_pct = (@n.xbias.xmp1.nsg13_lv_pmos[ids] / unit_current - 1) * 100

* BIAS MARGINS
* ngspice cannot address a member of a bus such as mn0[8:0] in @dev[param], so
* the input units take their vds from the node and their vdss from MN1, which
* shares their gate, source and bulk.
let mf_margin_ut = @n.xbias.xmf.nsg13_lv_pmos[vsat] / ut
let mnc0_margin_ut = @n.xbias.xmnc0.nsg13_lv_nmos[vsat] / ut
let mn0_margin_ut = (v(xbias.input_drain) - @n.xbias.xmn1.nsg13_lv_nmos[vdss]) / ut
let mnc1_margin_ut = @n.xbias.xmnc1.nsg13_lv_nmos[vsat] / ut
let mn1_margin_ut = @n.xbias.xmn1.nsg13_lv_nmos[vsat] / ut
let mp1_margin_ut = @n.xbias.xmp1.nsg13_lv_pmos[vsat] / ut

let bias_margins = vector(6)
let bias_margins[0] = mf_margin_ut
let bias_margins[1] = mnc0_margin_ut
let bias_margins[2] = mn0_margin_ut
let bias_margins[3] = mnc1_margin_ut
let bias_margins[4] = mn1_margin_ut
let bias_margins[5] = mp1_margin_ut
let cascode_margin_ut = vecmin(bias_margins)

* CORE LEGS
* The extracted core renumbers its devices, so its legs are read by node. The
* drain-source voltages of the op-amp's tail unit and cascode and of the
* replica's tail unit are printed in kT/q. They gate nothing, because the
* op-amp's common-mode room, not the bias, sets them.
let tail_source_vsd_ut = (v(vdd) - v(xcore.xamp_tail_source)) / ut
let tail_cascode_vsd_ut = (v(xcore.xamp_tail_source) - v(xcore.xamp_tail)) / ut
let replica_source_vsd_ut = (v(vdd) - v(xcore.xtrim_rt)) / ut
let pbias_v = v(pbias)
let pcas_v = v(pcas)

echo "i_pin_ua = $&i_pin_ua"
echo "ibias_pin_v = $&ibias_pin_v"
echo "ibias_headroom_v = $&ibias_headroom_v"
echo "mn1_error_pct = $&mn1_error_pct"
echo "mn2_error_pct = $&mn2_error_pct"
echo "mp1_error_pct = $&mp1_error_pct"
echo "cascode_margin_ut = $&cascode_margin_ut"
echo "mf_margin_ut = $&mf_margin_ut"
echo "mnc0_margin_ut = $&mnc0_margin_ut"
echo "mn0_margin_ut = $&mn0_margin_ut"
echo "mnc1_margin_ut = $&mnc1_margin_ut"
echo "mn1_margin_ut = $&mn1_margin_ut"
echo "mp1_margin_ut = $&mp1_margin_ut"
echo "tail_source_vsd_ut = $&tail_source_vsd_ut"
echo "tail_cascode_vsd_ut = $&tail_cascode_vsd_ut"
echo "replica_source_vsd_ut = $&replica_source_vsd_ut"
echo "pbias_v = $&pbias_v"
echo "pcas_v = $&pcas_v"
.endc
.end
