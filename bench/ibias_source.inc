* Bias current as a microcontroller delivers it: an untrimmed 1:1 cascoded
* PMOS mirror from vdd, its reference taking the testbench current {ibias}

.subckt schwa_ibias_source vdd ibias
* REFERENCE SUPPLY
* The reference legs hang on a copy of vdd, so the testbench's supply current
* counts the output leg that feeds the pin and nothing of the source's own.
* The reference currents follow the rail, as the host's would during a ramp.
Esupply supply 0 vdd 0 1

* REFERENCE LEG
Breference mirror_gate 0 I = {ibias} * min(v(supply) / {vdd}, 1)
XMR reference_drain mirror_gate supply supply sg13_lv_pmos w=10u l=10u ng=1 m=1
XMRC mirror_gate cascode_gate reference_drain supply sg13_lv_pmos w=10u l=1u ng=1 m=1

* CASCODE BIAS
* MB at a twentieth of the cascodes' aspect sets cascode_gate so that MR and
* MO keep about 0.15 V of drain voltage, and the output holds its current
* up to about 0.3 V below vdd.
Bcascode cascode_gate 0 I = {ibias} * min(v(supply) / {vdd}, 1)
XMB cascode_gate cascode_gate supply supply sg13_lv_pmos w=1u l=2u ng=1 m=1

* OUTPUT LEG
XMO output_drain mirror_gate vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1
XMOC output cascode_gate output_drain vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
Vmeter output ibias 0
.ends
