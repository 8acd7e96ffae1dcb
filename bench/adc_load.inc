* SAR ADC input seen from out: sampling switch onto a 2 pF hold capacitor

* Open (closed = 0) is the state between samples, where out sees only the
* switch's own junction and overlap capacitance. The hold plate is then
* discharged to vss, as the sampling testbench does between samples, which
* also gives the plate its DC level.
.subckt schwa_adc_load in vdd vss closed=1
* gate levels
Vsample sample vss {closed ? vdd : 0}
Vsample_b sample_b vss {closed ? 0 : vdd}

* sampling switch
XMN in sample hold vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP in sample_b hold vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* discharge switch
XMD hold sample_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* hold capacitor, 36.5 um square gives 2.0 pF
XCH hold vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends
