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

* MEASUREMENT COPIES
* The extracted bias numbers its devices anew, so its margins and leg
* currents are read from copies of its devices, outside the IP and on copies
* of its nodes. After the first operating point each copy node is set to the
* voltage of its original, and a second operating point reads the copies.
* The copies carry their own mismatch draw, so they read the nominal die.
Vcopy_supply copy_vdd 0 0
Vcopy_ibias copy_ibias 0 0
Vcopy_mirror_gate copy_mirror_gate 0 0
Vcopy_cascode_gate copy_cascode_gate 0 0
Vcopy_input_drain copy_input_drain 0 0
Vcopy_reference_drain copy_reference_drain 0 0
Vcopy_pbias copy_pbias 0 0
Vcopy_pcas copy_pcas 0 0
XMF_copy copy_mirror_gate 0 copy_ibias copy_vdd sg13_lv_pmos w=1u l=16u ng=1 m=1
XMNC0_copy copy_ibias copy_cascode_gate copy_input_drain 0 sg13_lv_nmos w=2.22u l=1u ng=1 m=1
XMN0_copy copy_input_drain copy_mirror_gate 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
XMNC1_copy copy_pbias copy_cascode_gate copy_reference_drain 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
XMN1_copy copy_reference_drain copy_mirror_gate 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
XMN2_copy copy_pcas copy_mirror_gate 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
XMP1_copy copy_pbias copy_pbias copy_vdd copy_vdd sg13_lv_pmos w=1u l=10u ng=1 m=1

.control
set num_threads=1
op
alter vcopy_supply = v(vdd)
alter vcopy_ibias = v(ibias)
alter vcopy_mirror_gate = v(xbias.mirror_gate)
alter vcopy_cascode_gate = v(xbias.cascode_gate)
alter vcopy_input_drain = v(xbias.input_drain)
alter vcopy_reference_drain = v(xbias.reference_drain)
alter vcopy_pbias = v(pbias)
alter vcopy_pcas = v(pcas)
op

* The margin is vds - vdss in units of kT/q. vsat is the PSP model's vds
* less its drain saturation voltage, and T is the device temperature tk that
* PSP reports.
let ut = 8.617333e-5 * @n.xmn1_copy.nsg13_lv_nmos[tk]

* PIN
let i_pin = v.xibias.vmeter#branch
let i_pin_ua = i_pin * 1e6
let ibias_pin_v = v(ibias)
let ibias_headroom_v = v(vdd) - v(ibias)
let unit_current = i_pin / 10

* LEG CURRENTS
* MN1 feeds the PMOS reference that sets pbias, MN2 the cascode bias. Each is
* two halves, so a leg carries twice its copy's current.
let mn1_error_pct = (2 * @n.xmn1_copy.nsg13_lv_nmos[ids] / unit_current - 1) * 100
let mn2_error_pct = (2 * @n.xmn2_copy.nsg13_lv_nmos[ids] / unit_current - 1) * 100
let mp1_error_pct = (@n.xmp1_copy.nsg13_lv_pmos[ids] / unit_current - 1) * 100

* BIAS MARGINS
let mf_margin_ut = @n.xmf_copy.nsg13_lv_pmos[vsat] / ut
let mnc0_margin_ut = @n.xmnc0_copy.nsg13_lv_nmos[vsat] / ut
let mn0_margin_ut = @n.xmn0_copy.nsg13_lv_nmos[vsat] / ut
let mnc1_margin_ut = @n.xmnc1_copy.nsg13_lv_nmos[vsat] / ut
let mn1_margin_ut = @n.xmn1_copy.nsg13_lv_nmos[vsat] / ut
let mp1_margin_ut = @n.xmp1_copy.nsg13_lv_pmos[vsat] / ut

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
