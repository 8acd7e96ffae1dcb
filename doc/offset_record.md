# Offset before and after trim, model against transistors

Written by model/offset_record.py (`make offset-record`) from the CI run on a clean clone of commit c7b5145: 1000 model draws a corner, seed 20261225, against the 20 mismatch seeds of the calibration testbench.

### tt

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 1.102 mV | 0.955 mV |
| Pre-trim mean (model: the nominal die's) | 0.136 mV | -0.147 mV |
| Pre-trim sigma of the draws | 1.088 mV |  |
| Trim step (trim testbench) and half step | 0.437 mV, 0.504 step |  |
| Unit current sigma | 1.67 % |  |
| Post-trim mean | -0.004 mV | 0.014 mV |
| Post-trim sigma | 0.127 mV | 0.127 mV |
| Post-trim largest magnitude | 0.277 mV | 0.191 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.54 |  |

### slow_cold

| Figure | Model | Transistors, 20 seeds |
|---|---|---|
| Pre-trim sigma, kit mismatch and device areas | 0.852 mV | 0.744 mV |
| Pre-trim mean (model: the nominal die's) | -0.101 mV | -0.271 mV |
| Pre-trim sigma of the draws | 0.832 mV |  |
| Trim step (trim testbench) and half step | 0.411 mV, 0.504 step |  |
| Unit current sigma | 2.05 % |  |
| Post-trim mean | 0.001 mV | -0.026 mV |
| Post-trim sigma | 0.120 mV | 0.124 mV |
| Post-trim largest magnitude | 0.277 mV | 0.192 mV |
| Draws outside 1 mV | 0 of 1000 | 0 of 20 |
| Draws at code 0 or 63 | 0 of 1000 |  |
| Two-sample KS test, post-trim, p | 0.34 |  |
