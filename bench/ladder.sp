Schwa feedback ladder: total resistance and tap ratios

* SUPPLIES AND LEVELS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
* out held at the gain-16 output level for sin = vcm + 20 mV
Vout out 0 {vcm + 0.32}

* LADDER, TAPS OPEN, INPUT ON VCM
Xdut vdd 0 out inn inp sin vcm 0 0 0 0 0 0 ctl_high schwa_ladder
Rctl ctl_high vdd 1k
Rsin sin vcm 10k

.control
op
let i_ladder = -i(Vout)
let r_mohm = 0.32 / i_ladder / 1e6
let ratio_16 = (v(xdut.n1) - v(vcm)) / 0.32
let ratio_2 = (v(xdut.n8) - v(vcm)) / 0.32
let tap16_error_pct = (16 * ratio_16 - 1) * 100
let tap2_error_pct = (2 * ratio_2 - 1) * 100
echo "r_mohm = $&r_mohm"
echo "tap16_error_pct = $&tap16_error_pct"
echo "tap2_error_pct = $&tap2_error_pct"

* larger of the two tap errors, with its sign
let tap_ratio_error_pct = tap16_error_pct
if abs(tap2_error_pct) > abs(tap16_error_pct)
  let tap_ratio_error_pct = tap2_error_pct
end
echo "tap_ratio_error_pct = $&tap_ratio_error_pct"
.endc
.end
