* Stand-ins for the trim testbench's own test. The core is a follower whose
* offset is offset_mv at 27 C, moves by cold_mv at -40 C and hot_mv at 85 C
* along a parabola through the three points, and falls by lsb_mv a code, with
* half_mv added while search is high. Two steps are made longer, by bump_a_mv
* at code bump_a_code and bump_b_mv at bump_b_code. The values are set by the test.
.subckt schwa_core vdd vss inp inn out vcm pbias pcas t5 t4 t3 t2 t1 t0 search
Bcode code vss V = (v(t5) > 0.6 ? 32 : 0) + (v(t4) > 0.6 ? 16 : 0) + (v(t3) > 0.6 ? 8 : 0)
+ + (v(t2) > 0.6 ? 4 : 0) + (v(t1) > 0.6 ? 2 : 0) + (v(t0) > 0.6 ? 1 : 0)
Bout out vss V = v(inp) + 1e-3 * (offset_mv
+ + hot_mv * (temper + 40) * (temper - 27) / (125 * 58)
+ + cold_mv * (temper - 85) * (temper - 27) / (125 * 67)
+ + lsb_mv * (31.5 - v(code)) + (v(search) > 0.6 ? half_mv : 0)
+ - (v(code) > bump_a_code - 0.5 ? bump_a_mv : 0) - (v(code) > bump_b_code - 0.5 ? bump_b_mv : 0))
Rcode code vss 1meg
.ends

.subckt schwa_bias vdd vss ibias en pbias pcas
Rin ibias vss 100k
Rpbias pbias vss 1meg
Rpcas pcas vss 1meg
.ends

.subckt schwa_adc_load in vdd vss closed=1
Rload in vss 100meg
.ends

.subckt schwa_ibias_source vdd ibias
Isource vdd ibias {ibias}
.ends
