* Inputs of the whole-circuit calibration: supply ramp, enable, clock, gain
* program and sin, each through its source resistance

* TIMING
* vdd ramps up to 10 us with en low, en rises at 20 us, clk rises at
* 5 us + n 10 us, done near 2.02 ms; the decks run to 2.49 ms, 60 us past
* the gain-8 step
.param t_ramp = 10u
.param t_en = 20u
.param t_sin = 2.15m
.param t_g1 = 2.25m
.param t_g2 = 2.31m
.param t_g4 = 2.37m
.param t_g8 = 2.43m

* SUPPLY AND BIAS
* The run starts from a supply ramp with en low, the order the pins ask for.
* Every node then starts at zero, so the operating point needs no stepping,
* where the powered-down circuit at full supply left ngspice's gmin and
* source stepping without a solution at slow_cold.
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Xibias vdd ibias schwa_ibias_source

* COMMON MODE AND INPUT
Vcm vcm_src 0 PWL(0 0 {t_ramp} {vcm})
Rcm vcm_src vcm 200
Vsin sin_src 0 PWL(0 0 {t_ramp} {vcm + 0.02} {t_sin} {vcm + 0.02} {t_sin + 1u} {vcm} {t_g1} {vcm} {t_g1 + 1u} {vcm + 0.02})
Rsin sin_src sin 10k

* PINS: 1 kOhm, 10 ns edges
Ven en_src 0 PWL(0 0 {t_en} 0 {t_en + 10n} {vdd})
Ren en_src en 1k
Vclk clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclk clk_src clk 1k
* gain code 4 (16), then 0, 1, 2, 3 (1, 2, 4, 8)
Vg2 g2_src 0 PWL(0 {vdd} {t_g1} {vdd} {t_g1 + 10n} 0)
Vg1 g1_src 0 PWL(0 0 {t_g4} 0 {t_g4 + 10n} {vdd})
Vg0 g0_src 0 PWL(0 0 {t_g2} 0 {t_g2 + 10n} {vdd} {t_g4} {vdd} {t_g4 + 10n} 0 {t_g8} 0 {t_g8 + 10n} {vdd})
Rg2 g2_src gain2 1k
Rg1 g1_src gain1 1k
Rg0 g0_src gain0 1k

* SIMULATOR
* Two mismatch seeds stopped on "timestep too small" where the loop closes
* after an open-loop phase; a tighter reltol carries them through.
* KLU orders the extracted resistor bodies' coupling capacitors with little
* fill-in, where Sparse 1.3 took two thirds of the run factoring them.
.options reltol=1e-4 klu
