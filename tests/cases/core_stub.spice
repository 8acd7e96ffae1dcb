* A core with only its compensation capacitor, for the model testbench's failure cases
.subckt schwa_core vdd vss inp inn out vcm pbias pcas t5 t4 t3 t2 t1 t0 search
XCC zero out cap_cmim w=17.5e-6 l=17.5e-6 m=1
.ends
