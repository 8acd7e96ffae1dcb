* Schwa bias block alone, its loads replicas of the core's legs on pbias and pcas

* SUPPLY, BIAS AND ENABLE
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Ren vdd en 1k

Xbias vdd 0 ibias en pbias pcas schwa_bias

* CORE LEGS
* One unit of each kind that schwa_core hangs on pbias and pcas: an op-amp tail
* unit (MT under MTC), a second-stage source (MP) and the trim DAC's replica
* tail (MRT under MRTC). Their drains are held at the levels of the gain
* testbench's operating point on the drawn core (signoff sim, gain, each corner,
* with the first-cut bias), told apart here by vdd and temperature:
*
*   corner                    tail    replica tail   out
*   tt                        0.728   0.678          0.408
*   slow_cold                 0.816   0.771          0.401
*   slow_hot                  0.729   0.675          0.413
*   fast_hot                  0.633   0.579          0.424
*   fast_hot_slow_passives    0.633   0.579          0.409
*
* out sits at vcm with the loop closed and is held at 0.41 V at every corner.
XMT tail_source pbias vdd vdd sg13_lv_pmos w=0.92u l=10u ng=1 m=1
XMTC tail pcas tail_source vdd sg13_lv_pmos w=0.92u l=2u ng=1 m=1
XMRT replica_source pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
XMRTC replica_tail pcas replica_source vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMP out pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
Btail tail 0 V = {vdd} > 1.25 ? 0.633 : (temper < 0 ? 0.816 : 0.728)
Breplica replica_tail 0 V = {vdd} > 1.25 ? 0.579 : (temper < 0 ? 0.771 : 0.677)
Vout out 0 0.41

.control
op

* The margin is vds - vdss in units of kT/q. vdss is the PSP model's drain
* saturation voltage from the operating point (vsat is the same difference).
* T is the device temperature tk that PSP reports.
let ut = 8.617333e-5 * @n.xbias.xmn1.nsg13_lv_nmos[tk]
let unit_current = @ibias[dc] / 10

* LEG CURRENTS
* The tail unit is 0.92 um wide, so its own target is 0.92 of a unit.
let mn1_error_pct = (@n.xbias.xmn1.nsg13_lv_nmos[ids] / unit_current - 1) * 100
let mn2_error_pct = (@n.xbias.xmn2.nsg13_lv_nmos[ids] / unit_current - 1) * 100
let tail_error_pct = (@n.xmt.nsg13_lv_pmos[ids] / (0.92 * unit_current) - 1) * 100
let replica_error_pct = (@n.xmrt.nsg13_lv_pmos[ids] / unit_current - 1) * 100
let second_stage_error_pct = (@n.xmp.nsg13_lv_pmos[ids] / unit_current - 1) * 100

* BIAS MARGINS
* ngspice cannot address a member of a bus such as mn0[8:0] in @dev[param], so
* the input units take their vds from the node and their vdss from MN1, which
* shares their gate, source and bulk.
let mnc0_margin_ut = @n.xbias.xmnc0.nsg13_lv_nmos[vsat] / ut
let mn0_margin_ut = (v(xbias.input_drain) - @n.xbias.xmn1.nsg13_lv_nmos[vdss]) / ut
let mnc1_margin_ut = @n.xbias.xmnc1.nsg13_lv_nmos[vsat] / ut
let mn1_margin_ut = @n.xbias.xmn1.nsg13_lv_nmos[vsat] / ut
let mp1_margin_ut = @n.xbias.xmp1.nsg13_lv_pmos[vsat] / ut

* LEG MARGINS
let mtc_margin_ut = @n.xmtc.nsg13_lv_pmos[vsat] / ut
let mt_margin_ut = @n.xmt.nsg13_lv_pmos[vsat] / ut
let mrtc_margin_ut = @n.xmrtc.nsg13_lv_pmos[vsat] / ut
let mrt_margin_ut = @n.xmrt.nsg13_lv_pmos[vsat] / ut

let bias_margins = vector(5)
let bias_margins[0] = mnc0_margin_ut
let bias_margins[1] = mn0_margin_ut
let bias_margins[2] = mnc1_margin_ut
let bias_margins[3] = mn1_margin_ut
let bias_margins[4] = mp1_margin_ut
let leg_margins = vector(4)
let leg_margins[0] = mtc_margin_ut
let leg_margins[1] = mt_margin_ut
let leg_margins[2] = mrtc_margin_ut
let leg_margins[3] = mrt_margin_ut
* The figure covers the bias block's own devices. The core's unit sources
* sit near their saturation limit by the choice of pcas, which the op-amp's
* tail headroom sets, so their margin is printed apart and gates nothing.
let cascode_margin_ut = vecmin(bias_margins)
let legs_margin_ut = vecmin(leg_margins)

echo "mn1_error_pct = $&mn1_error_pct"
echo "mn2_error_pct = $&mn2_error_pct"
echo "tail_error_pct = $&tail_error_pct"
echo "replica_error_pct = $&replica_error_pct"
echo "second_stage_error_pct = $&second_stage_error_pct"
echo "cascode_margin_ut = $&cascode_margin_ut"
echo "legs_margin_ut = $&legs_margin_ut"
echo "mnc0_margin_ut = $&mnc0_margin_ut"
echo "mn0_margin_ut = $&mn0_margin_ut"
echo "mnc1_margin_ut = $&mnc1_margin_ut"
echo "mn1_margin_ut = $&mn1_margin_ut"
echo "mp1_margin_ut = $&mp1_margin_ut"
echo "mtc_margin_ut = $&mtc_margin_ut"
echo "mt_margin_ut = $&mt_margin_ut"
echo "mrtc_margin_ut = $&mrtc_margin_ut"
echo "mrt_margin_ut = $&mrt_margin_ut"
.endc
.end
