# Crossings without a row

The five locked corners hold every row. Three more crossings of the specification's ranges carry no row, so each block's shortest testbench was run there once, outside CI, on the mended op-amp with the drawn core extracted (the bias, ladder and comparator as schematics). The corners are in signoff/schwa_crossings.toml, and the run was

    signoff sim signoff/schwa_crossings.toml loop gain noise ladder trim calibration \
      --corner fast_cold,fast_hot_low_supply,slow_cold_fast_passives --samples 0 -j 3

on 2026-12-25, on the circuit that was committed together with this note.

| Crossing | fast_cold | fast_hot_low_supply | slow_cold_fast_passives |
|---|---|---|---|
| Process, supply, temperature, passives | ff, 1.32 V, -40 C, fast | ff, 1.08 V, 85 C, fast | ss, 1.08 V, -40 C, fast |
| Loop gain at gain 1 (dB) | 86.6 | 75.1 | 87.6 |
| Phase margin at gain 1 (deg) | 60.9 | 61.8 | 59.4 |
| Worst phase margin, gains 2 to 16 (deg) | 77.4 | 69.4 | 77.3 |
| GBW (MHz) | 2.21 | 1.48 | 2.17 |
| Gain error at gain 16 (%) | -0.12 | -0.33 | -0.13 |
| Input noise at 10 kHz, gain 16 (nV/rtHz) | 114.4 | 156.5 | 117.7 |
| Ladder resistance (MOhm) | 6.70 | 5.03 | 6.70 |
| Trim step (mV) | 0.414 | 0.473 | 0.404 |
| Trim span (mV) | 13.02 | 14.87 | 12.72 |
| Offset after calibration (mV) | -0.106 | 0.124 | 0.126 |
| Pre-trim offset (mV) | 0.50 | 1.76 | 0.71 |
| Ready time (ms) | 2.004 | 2.008 | 2.008 |
| Power, worst gain (uW) | 6.32 | 5.25 | 5.14 |
| Gains not delivered | 0 | 0 | 0 |

Every binding row is met at the three crossings. Two stretch figures are missed, and both are also missed at locked corners:

- Power at ff, 1.32 V, -40 C is 6.32 uW against the 6 uW stretch. The specification gives power at the typical corner, where it is 5.71 uW.
- Input noise at ff, 1.08 V, 85 C is 156.5 nV/rtHz against the 150 nV/rtHz stretch.

The lowest phase margin of this run, 59.4 degrees at ss, 1.08 V, -40 C with fast passives, comes from the fast MIM, which lowers Cc while the cold pair keeps its gm, so the crossover moves out to 2.2 MHz.
