* The logic as the flow placed and routed it. Its output ports are driven by
* the flow's own sg13g2_buf_1 port buffers.

.subckt schwa_digital vdd vss en clk g2 g1 g0 dec t5 t4 t3 t2 t1 t0 tap4 tap3 tap2 tap1 tap0 follow cal strobe done
Xcal vdd vss en clk g2 g1 g0 dec t5 t4 t3 t2 t1 t0 tap4 tap3 tap2 tap1 tap0 follow cal strobe done schwa_cal
.ends
