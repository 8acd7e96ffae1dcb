# Offset before and after trim, model against transistors

Written by model/offset_record.py (`make offset-record`) from the CI run on a clean clone of commit f23d19e: 1000 model draws a corner, seed 20261225, against the 20 mismatch seeds of the calibration testbench.

### tt

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 1.104 mV | 1.025 mV |
| Pre-trim mean (model: the nominal die's) | 0.115 mV | 0.639 mV |
| Pre-trim sigma of the draws | 1.074 mV |  |
| Trim step (trim testbench) and half step | 0.437 mV, 0.504 step |  |
| Unit current sigma | 1.67 % |  |
| Post-trim mean | -0.000 mV | 0.003 mV |
| Post-trim sigma | 0.127 mV | 0.122 mV |
| Post-trim largest magnitude | 0.281 mV | 0.194 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.82 |  |

### slow_cold

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 0.854 mV | 0.881 mV |
| Pre-trim mean (model: the nominal die's) | -0.123 mV | 0.283 mV |
| Pre-trim sigma of the draws | 0.848 mV |  |
| Trim step (trim testbench) and half step | 0.410 mV, 0.504 step |  |
| Unit current sigma | 2.05 % |  |
| Post-trim mean | -0.001 mV | 0.027 mV |
| Post-trim sigma | 0.121 mV | 0.115 mV |
| Post-trim largest magnitude | 0.279 mV | 0.178 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.26 |  |
