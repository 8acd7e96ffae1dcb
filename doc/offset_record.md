# Offset before and after trim, model against transistors

Written by model/offset_record.py (`make offset-record`) from the whole signoff run of make test on commit bca24fd (2026-12-25): 1000 model draws a corner, seed 20261225, against the 20 mismatch seeds of the calibration testbench.

### tt

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 0.574 mV | 0.459 mV |
| Pre-trim mean (model: the nominal die's) | 0.733 mV | 0.776 mV |
| Pre-trim sigma of the draws | 0.567 mV |  |
| Trim step (trim testbench) and half step | 0.436 mV, 0.506 step |  |
| Unit current sigma | 1.66 % |  |
| Post-trim mean | 0.003 mV | 0.010 mV |
| Post-trim sigma | 0.126 mV | 0.126 mV |
| Post-trim largest magnitude | 0.279 mV | 0.216 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.86 |  |

### slow_cold

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 0.450 mV | 0.376 mV |
| Pre-trim mean (model: the nominal die's) | 0.260 mV | 0.280 mV |
| Pre-trim sigma of the draws | 0.440 mV |  |
| Trim step (trim testbench) and half step | 0.413 mV, 0.506 step |  |
| Unit current sigma | 2.04 % |  |
| Post-trim mean | -0.004 mV | 0.016 mV |
| Post-trim sigma | 0.123 mV | 0.149 mV |
| Post-trim largest magnitude | 0.289 mV | 0.228 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.41 |  |
