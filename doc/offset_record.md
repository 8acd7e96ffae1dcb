# Offset before and after trim, model against transistors

Written by model/offset_record.py (`make offset-record`) from the CI run on a clean clone of commit 350619d: 1000 model draws a corner, seed 20261225, against the 20 mismatch seeds of the calibration testbench.

### tt

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 0.579 mV | 0.359 mV |
| Pre-trim mean (model: the nominal die's) | 0.751 mV | 0.755 mV |
| Pre-trim sigma of the draws | 0.571 mV |  |
| Trim step (trim testbench) and half step | 0.435 mV, 0.506 step |  |
| Unit current sigma | 1.67 % |  |
| Post-trim mean | -0.002 mV | 0.011 mV |
| Post-trim sigma | 0.127 mV | 0.097 mV |
| Post-trim largest magnitude | 0.290 mV | 0.218 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.44 |  |

### slow_cold

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 0.454 mV | 0.319 mV |
| Pre-trim mean (model: the nominal die's) | 0.281 mV | 0.242 mV |
| Pre-trim sigma of the draws | 0.443 mV |  |
| Trim step (trim testbench) and half step | 0.411 mV, 0.506 step |  |
| Unit current sigma | 2.05 % |  |
| Post-trim mean | -0.002 mV | 0.037 mV |
| Post-trim sigma | 0.122 mV | 0.135 mV |
| Post-trim largest magnitude | 0.307 mV | 0.254 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.37 |  |
