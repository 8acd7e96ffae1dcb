# Schwa

Schwa is a self-calibrating programmable-gain amplifier IP for the sensor input of a low-power microcontroller, on IHP SG13G2 sg13_lv devices at 1.2 V. It offers gains of 1, 2, 4, 8 and 16, drives the microcontroller's SAR ADC (2 pF behind its sampling switch), and draws 5.7 uW at the typical corner. Each time the part is enabled, a successive-approximation search trims the op-amp's offset with a 6-bit current DAC, so the input offset is below 1 mV.

A two-stage Miller op-amp in weak inversion is wrapped in an rhigh ladder whose Kelvin taps set the gain, with a 0.49 pF lead capacitor that keeps the loop stable at every tap. The trim DAC's unit current is the difference current of a replica of the input pair, so the trim step in input volts is a device ratio times a fixed voltage and stays put over temperature. Its two upper bits steer three equal segments of 16 units, so no step sets more than 16 units against 15. A PMOS-input StrongARM comparator reads the open-loop amplifier during calibration. The sequencer is SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Verilator, and its outputs reach the analog blocks through the kit's standard-cell buffers. The whole amplifier is delivered as one macro, schwa_pga, with its LEF abstract: the four drawn analog blocks and the logic's routed block from the kit's stock flow, joined by explicit straps.

```
           sin --[TG]--+                                 vdd    ibias (1 uA in)
           vcm --[TG]--+ inp                              |      |
                       v                                  v      v
                 +------------+   ld1, ld2   +----------------------+
   inn --------->|  op-amp    |<-------------| trim DAC, 6 bit      |<-- trim[5:0], follow
    ^            | PMOS pair  |              | gm replica, half step|
    |            | Cc + Rz    |--+-----------+----------------------+-------> out -- ADC switch + 2 pF
    |            +------------+  |
    |  Kelvin taps     ^ bias    |   rhigh ladder: out - n8 - n4 - n2 - n1 - vcm (foot)
    +--[TG t1..t16]----+---------+
    +--[Clead 0.49pF]--+---------+   lead capacitor out to inn
    +--[TG cal]-- vcm  |         +--> comparator (StrongARM + SR latch): out against vcm --> dec
                 +-----+------+
                 | bias       |  wide-swing cascode mirror, power-down on en
                 +------------+
   logic (schwa_cal, d_cosim): en, clk, gain[2:0], dec --> trim[5:0], tap[4:0], follow, cal, strobe, done
```

## Results

Every figure below is from the CI run on a clean clone of commit f23d19e (`bash .ci/run` with an empty HOME, 25.8 minutes on 8 cores), which ended green with all five configurations SIGNOFF PASS: the core's, the ladder's, the bias block's and the comparator's (DRC, LVS, extraction, their own rows and a layout fault each) and the main one (every binding row at the five corners, the model and logic rows, the own rows, and three planted faults). The datasheet takes its figures from the same run. All four analog blocks (the core with the op-amp and the trim DAC, the ladder, the bias and the comparator) are simulated from their extracted netlists with wiring capacitance. The kit's standard-cell buffers between the logic and the analog blocks are simulated from the kit's SPICE netlist, so signoff labels the rows of the whole-circuit testbenches (calibration, calibration_range, startup, sampling) "on the schematic". The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, slow passives), slow_hot (ss, 1.08 V, 85 C, slow passives), fast_hot (ff, 1.32 V, 85 C, fast passives) and fast_hot_slow_passives (ff, 1.32 V, 85 C, slow passives). The mismatch rows run 20 fixed seeds at tt and slow_cold. Every testbench feeds ibias from a cascoded PMOS source (see Port conditions).

| Figure | Limit | Worst | Where | Testbench |
|---|---|---|---|---|
| Calibration done and out within 0.1% at gain 16, from en | at most 2.5 ms | 2.031 ms (tt 2.023 ms) | slow_cold | calibration |
| Power, whole circuit, each of the five gains | at most 10 uW (stretch 6 uW) | 5.70 uW | tt | calibration |
| Loop gain at gain 1, ladder loading | at least 70 dB | 75.2 dB | fast_hot | loop |
| Phase margin, gain 1 | at least 55 deg | 58.8 deg | fast_hot | loop |
| Phase margin, gains 2, 4, 8, 16 | at least 55 deg | 82.3 deg (gain 2) | fast_hot | loop |
| GBW, abs(T) f at 100 kHz | at least 1 MHz | 1.175 MHz | slow_hot | loop |
| GBW of the core alone at unity gain (core configuration) | at least 1 MHz | 1.204 MHz | slow_hot | core_loop |
| Offset after calibration, nominal die | within 1 mV | -0.299 mV | fast_hot_slow_passives | calibration |
| Offset after calibration, 20 seeds | within 1 mV | 0.194 mV | tt, seed 13 | calibration |
| Pre-trim offset, sigma of 20 seeds | reported | 1.02 mV | tt | calibration |
| Gain error at gain 16 | within 1% | -0.31% | fast_hot | gain |
| Input noise at 10 kHz, gain 16, from .noise (stretch) | at most 150 nV/rtHz | 176.9 nV/rtHz (missed) | slow_hot | noise |
| Ladder resistance, extracted (main and ladder configurations) | at least 4 MOhm | 4.55 MOhm | fast_hot | ladder |
| Trim span each side of mid code | at least 12 mV | 12.92 mV | slow_cold | trim |
| Trim step | 0.3 mV to 0.5 mV | 0.478 mV (tt 0.437) | fast_hot_slow_passives | trim |
| Model GBW, gm1/(2 pi Cc), against the transistors | within 20% | +8.1% | fast_hot_slow_passives | model |
| gm2/gm1 at the operating point | at least 10 | 11.44 | slow_cold | model |
| RTL testbench failures | 0 | 0 | | rtl |
| Outputs unknown after reset (Icarus) | 0 | 0 | | rtl |
| Router, antenna and DRC violations of the logic's flow | 0 | 0 | | flow |
| Worst slack, slow and fast corners, 5% derate | at least 0 ns | 0.294 ns and 0.124 ns (hold; 0.274 ns and 0.116 ns since the pins moved, see below) | | flow |
| Trim step, 20 seeds (own row) | 0.3 mV to 0.5 mV | 0.399 mV to 0.451 mV | tt, slow_cold | trim |
| Trim span, 20 seeds (own row) | at least 12 mV | 12.54 mV | slow_cold, seed 19 | trim |
| Gain error at gain 16 with the offset taken out, 20 seeds (own row) | within 1% | -0.38% | tt, seed 7 | calibration |
| Larger of the gain-16 and gain-2 tap ratio errors, 20 seeds, extracted ladder (own row) | within 0.6% | +0.40% | tt, seed 15 | ladder |
| Phase margin, gain 1, sin at 0.15 V, 0.4 V and 0.6 V (own row) | at least 55 deg | 58.7 deg | fast_hot, 0.6 V | loop |
| Phase margin, gain 2, out at 0.15 V and 0.8 V (own row) | at least 55 deg | 79.6 deg | fast_hot, 0.15 V | loop |
| Gain margin, gains 1, 2 and 16, ADC switch closed and open (own row) | at least 10 dB | 18.0 dB | slow_cold, gain 1, open | loop |
| Phase margin, gains 1, 2 and 16, ADC switch open (own row) | at least 55 deg | 80.1 deg | fast_hot, gain 1 | loop |
| Phase margin, gains 1 and 2, 100 kOhm on sin (own row) | at least 55 deg | 57.1 deg | fast_hot, gain 1 | loop |
| Phase margin, gain 1, 1 MOhm on sin (own stretch row) | at least 55 deg | 59.1 deg | fast_hot | loop |
| GBW, ibias 0.9 uA and 1.1 uA (own row) | at least 1 MHz | 1.073 MHz | slow_hot, 0.9 uA | loop |
| Phase margin, gains 1, 2 and 16, ibias 0.9 uA and 1.1 uA (own row) | at least 55 deg | 58.2 deg | fast_hot, gain 1, 0.9 uA | loop |
| Gain margin, gains 1, 2 and 16, both switch states, ibias 0.9 uA and 1.1 uA (own row) | at least 10 dB | 16.5 dB | slow_cold, gain 1, open, 1.1 uA | loop |
| Bias block's smallest margin above saturation (own row) | at least 4 kT/q | 4.66 kT/q | fast_hot | bias |
| The same, ibias 0.9 uA and 1.1 uA (own row) | at least 4 kT/q | 4.33 kT/q | fast_hot, 0.9 uA | bias |
| vdd less the ibias pin's voltage, ibias 0.9 uA to 1.1 uA (own row) | at least 0.4 V | 0.420 V | slow_cold, 1.1 uA | bias |
| Trim step, ibias 0.9 uA and 1.1 uA (own row) | 0.3 mV to 0.5 mV | 0.404 mV to 0.479 mV | slow_cold, fast_hot_slow_passives | trim |
| Trim span, ibias 0.9 uA and 1.1 uA (own row) | at least 12 mV | 12.72 mV | slow_cold, 0.9 uA | trim |
| Smallest input the comparator decides in both senses, drawn comparator alone (comparator configuration) | at most 1 mV | 0.55 mV | tt, slow_cold, slow_hot | comparator |
| Bias block's smallest margin above saturation, drawn bias alone (bias configuration) | at least 4 kT/q | 4.66 kT/q | fast_hot | bias |
| Largest trim step error, 20 seeds (own stretch row) | at most 0.5 LSB | 0.377 LSB | slow_cold, seed 15 | trim |
| Offset after calibration, 20 seeds (own stretch row) | within 0.3 mV | 0.194 mV | tt, seed 13 | calibration |
| Gains not delivered at their code (own row) | 0 | 0 | every corner | calibration |
| Offset after calibration with -10 mV and +10 mV injected (own row) | within 1 mV | -0.300 mV | fast_hot_slow_passives, -10 mV | calibration_range |
| Offset after calibration from a supply ramp, logic starting away from reset (own row) | within 1 mV | -0.299 mV | fast_hot_slow_passives | startup |
| Offset drift at the 27 C code, to -40 C and to 85 C (own stretch row) | at most 0.5 mV | 0.178 mV | tt, nominal | trim |
| The same, 20 seeds (own stretch row) | at most 0.5 mV | 0.562 mV (missed) | tt, seed 20 | trim |
| Overload recovery at gain 16 (own stretch row) | at most 100 us | 41.4 us | slow_cold | overload |
| Acquisition of the discharged 2 pF hold capacitor to 0.5 LSB of 12 bits (own stretch row) | at most 25 us | 28.4 us (missed, gain 16) | slow_cold | sampling |
| Lowest output within 1% of nominal gain, tt and slow_cold, gains 1, 2, 4 and 16 (own stretch row) | at most 0.15 V | 0.142 V (missed at 85 C at gains 8 and 16, which the row does not run) | tt, gain 16 | signal_range |
| vdd less the highest output within 1% of nominal gain (own stretch row) | at most 0.3 V | 0.452 V (missed, gain 1) | slow_cold | signal_range |

Five stretch rows are missed. Each is written down here and on signoff/pending rather than eased:

- Input noise at gain 16 is 176.9 nV/rtHz at slow_hot, 173.4 at fast_hot_slow_passives, 168.6 at fast_hot and 151.1 at tt (134.0 at slow_cold). The model puts the pair's thermal noise and the ladder's tap resistance first. Three recorded attempts (Design failures, "Noise stretch missed at slow_hot") meet the goal only by giving up gm2/gm1 of 10 or the 6 uW power stretch, because a weak-inversion pair's thermal noise falls only with more tail current and the ladder cannot go below 4 MOhm. The pair cut to a third of its gate area for the margin with a high-impedance source and the smaller mirror that holds the drift after trim added flicker noise (from 164.3 nV/rtHz at slow_hot before).
- At gain 1 the input pair's common-mode range sets the top of the signal range (see the table below), so the headroom at gain 1 is 0.38 V at tt and 0.45 V at slow_cold.
- At 85 C the lowest output within 1% of nominal gain lies above 0.15 V at gains 8 and 16, at each of the three hot corners, because the second stage's pull-down (M5 under its cascode M5B) leaves saturation at a higher output when hot. The stretch row runs only at tt and slow_cold, at gains 1, 2, 4 and 16, so it passes in the run above while the goal is missed at 85 C. No attempt on it is recorded yet.
- Acquisition at gain 16 takes 28.4 us at slow_cold, 25.09 us at slow_hot and 25.01 us at fast_hot_slow_passives, over the 25 us goal. The ladder rebuilt for matching carries 1.8 pF of substrate capacitance, and after the loop settles out recovers in a slow mode of the tap resistance and the lead capacitor. The lead capacitor was swept over 13 sizes and a series resistor was tried (Design failures, "Acquisition at gain 16 after the ladder was rebuilt"), and over 5 sizes again after the loop was rebalanced ("Acquisition at gain 16 after the loop was rebalanced"). It was 22.2 us before the ladder was rebuilt.
- The offset drift at the 27 C code over the 20 seeds reaches 0.562 mV at seed 20 (at most 0.5 mV), a die whose pre-trim offset is only 2.2 mV and whose drift runs linearly from -0.56 mV at -40 C to +0.55 mV at 85 C. The seeds draw other dies since the trim DAC, the bias and the comparator were redrawn (seed 8 gave 0.453 mV, the worst before, and gives 0.266 mV now), and no attempt on the mismatch part of the drift has been made yet.

The offset after calibration on the nominal die is largest at fast_hot_slow_passives (-0.30 mV). Most of it is the rounding: the trim step there is 0.478 mV, and the search keeps code 32, at which the trim testbench reads -0.238 mV in the follower configuration that the search uses, against a half step of 0.241 mV. The rest, about 0.06 mV, lies between that configuration and gain 16, where the gain testbench at code 32 reads -0.299 mV referred to the input (-0.091 mV at tt). The pre-trim sigma over the 20 seeds at tt is 1.02 mV.

The model (model/schwa_model.py) reads the core's operating point at each corner and compares its GBW with the loop testbench's in the same deck. Its GBW is 6.7% to 8.1% above the transistors at every corner (the datasheet has the whole table). The offset record (`make offset-record`, outside CI) runs 1000 model draws at tt and slow_cold against the 20 transistor seeds, and the datasheet shows its histogram.

One calibration run at tt took 96.1 s of ngspice analysis time (the testbench's analysis_s, from `rusage time`), and the 45 calibration runs 87 s to 112 s each. At tt the search settled on code 32. The whole calibration record at tt, from the same run (plotted by doc/plot_calibration.py from the testbench's waveform file):

![calibration at tt](doc/calibration_tt.png)

### Since that run

Two later changes move the figures above only slightly. The loop, sampling and overload testbenches now select KLU, and the logic's flow places its pins on the two sides that face the analog blocks and the macro's edge. `signoff run signoff/schwa.toml -j 7` on commit 0ba5fd5 ended SIGNOFF PASS with every figure of the table the same to its printed digits, except the logic's worst slack, now 0.274 ns at the slow corner and 0.116 ns at the fast corner (both on hold). The runs of the three KLU testbenches took 731 s, 512 s and 177 s in all (summed from each run folder's file times), against 1461 s, 871 s and 342 s in the CI run above.

### The macro

The macro's configuration (signoff/schwa_pga.toml) checks the assembled schwa_pga as one cell: DRC in the kit's deck, LVS by netgen against its netlist with the logic as the flow's kit cells, extraction, the LEF abstract, an own row on its area (269,600 um2, at most 1.25 times the 224,460 um2 of its cells' boxes) and a planted fault that leaves the strap of t3 open between the logic and the core. `signoff run signoff/schwa_pga.toml -j 2` on commit a77a4b0, before the rows were added, passed DRC, LVS (1762 devices and 12 ports), extraction, the LEF check and the fault.

Its start-up testbench (bench/macro_start.sp) simulates the extracted macro with the logic at transistor level for 200 us from a supply ramp with en low. The rows judge the reset state before en (t4 and done low), the trial bit t5 75 us after en and the end of the first follower phase 155 us after en, both within half a clock of the co-simulated logic. A hand run gave t5 at 75.0 us after en, but cal had not risen by the end of the run, so the row on cal stands on the pending list. The calibration testbench on the macro with the logic at transistor level has not run to done: ngspice stops on "timestep too small" at the logic's clock edges, and one run would take many times the co-simulated calibration's 96 s (Design failures, "Transistor-level logic in the macro's calibration"). That row is on the pending list as well.

### Signal range and overload

The signal range is the output span over which the incremental gain stays within 1% of nominal, from a DC sweep of sin (signal_range testbench, same CI run):

| Gain | tt | slow_cold |
|---|---|---|
| 1 | 0.129 V to 0.817 V | 0.117 V to 0.628 V |
| 2 | 0.078 V to 1.146 V | 0.056 V to 0.857 V |
| 4 | 0.097 V to 1.101 V | 0.069 V to 1.021 V |
| 16 | 0.142 V to 1.052 V | 0.106 V to 0.966 V |

At gains 2 to 16 the output stage sets the range, which runs from under 0.15 V to above vdd - 0.3 V at both corners. At gain 1 the pair's input follows out, and the pair's upper common-mode limit stops it near 0.82 V at tt and 0.63 V at slow_cold.

After 5 ms at gain 16 with sin at vcm + 100 mV (out at the top rail), sin steps to vcm + 10 mV, and out returns to within 0.1% of its final signal in 29.9 us at tt and at most 41.3 us at every corner (overload testbench, trim held at mid code, same CI run). Each of the mirror's bypass capacitors (C3 and C4, 0.9 pF of cap_cmim at the kit's 1.5 fF/um2) sits across its degeneration resistor (326 squares of rhigh, 0.44 MOhm at tt), a time constant of 0.4 us from these netlist values. The testbench shows no slower memory of the overload: out enters the 0.1% band within 42 us of the step and stays in it for the remaining 3 ms of the run.

### Mismatch draws outside CI

Two more 20-seed draws of the calibration testbench at tt, run outside CI on the schematic of commit ab47ef2 (`signoff sim signoff/schwa.toml calibration --corner tt --samples 20 --seed S --schematic` with S = 21 and S = 8), completed 20 of 20 runs each. The offsets after calibration ran from -0.170 mV to 0.211 mV and from -0.188 mV to 0.265 mV.

### Layout

The core is drawn by layout/schwa_core.tcl in Magic with the kit's device generators (731 um by 202 um, 147,476 um2 in the CI run). The pair is common-centroid with dummies, the mirror and its degeneration are interleaved, and the trim units sit in two facing columns around a bus channel, in three ring blocks for the three 16-unit segments. The script checks that every group of more than one unit has its centroid on the array's before it writes the GDS. `make rules` runs the project's own LU.b and wide-metal spacing scripts on every drawn GDS (no violation in the CI run).

![schwa_core layout](doc/schwa_core_layout.png)

The ladder is drawn by layout/schwa_ladder.tcl (187 um by 214 um, 39,941 um2 in the CI run). Its 64 unit strips stand in one row in the order 0..15, 15..0, 0..15, 15..0, so the four strips of every segment share the array's centroid, and a dummy strip at each end has both heads on the guard ring. The joints that cross the array are nested in bands above and below the strips. Each tap (n1, n2, n4, n8 and out) leaves its strip's head on a wire of its own, apart from the bar that carries the ladder current. The switches, their inverters and the lead capacitor sit under the array.

![schwa_ladder layout](doc/schwa_ladder_layout.png)

The bias is drawn by layout/schwa_bias.tcl (157 um by 87 um, 13,698 um2). The mirror devices of the reference and output legs stand in columns that share one poly gate row, every leg split in halves placed symmetrically about the reference's centre, with a dummy at each end of a column tied to its drain bus. The cascodes are matched the same way, and the power-down switches sit in their own row. Its own configuration simulates the extracted bias with the extracted core, and its row (bias_margin_drawn, at least 4 kT/q) reads 4.66 kT/q at fast_hot. A planted fault that moves one output leg's gate onto the wrong net fails LVS.

![schwa_bias layout](doc/schwa_bias_layout.png)

The comparator is drawn by layout/schwa_comparator.tcl (105 um by 36 um, 3,745 um2). The input pair is split in halves placed ABBA about the tail switch with dummies, and every other device, the clock inverter's two halves and the SR latch's halves sit in mirrored slots about the pair's axis. Mirrored nets run on neighbouring Metal4 tracks of one extent between vss shields, so the extracted coupling capacitances of each mirrored pair differ by under 0.1 fF. Its own testbench feeds inp through the open-loop output's 3.6 MOhm with the ADC load on it, and the smallest input decided right in both senses is 0.55 mV at tt, slow_cold and slow_hot, 0.4 mV at fast_hot and 0.3 mV at fast_hot_slow_passives (at most 1 mV), with 1.0 mV to 2.3 mV of kickback on inp. A planted fault that swaps the pair's gates reads 99 mV and fails the row.

![schwa_comparator layout](doc/schwa_comparator_layout.png)

The whole amplifier is one macro, schwa_pga, assembled by layout/schwa_pga.tcl (`make macro`, after `make layout` and `make logic-block`). The script reads the four drawn blocks and the logic's routed GDS as they are, places the kit's sg13g2_buf_1 for en, and joins every net of circuit/schwa_pga.spice with straps of its own. The blocks stand in one row: the ladder, the core, the bias block turned a quarter so that its tracks face the core, and a column that holds the comparator above the logic. The logic sits in a substrate guard ring of its own, with the bias block and a 19 um strap gap between it and the core. The buffer stands at the foot of that gap and is tied to its well and substrate by its own rails, so the logic's en pin sits on its left edge with the pins that face the analog blocks. Rings of vss outside and vdd inside, 2 um wide on TopMetal2 along x and TopMetal1 along y, go round the row.

Most straps run on Metal5 along x and Metal4 along y. The ladder's seven controls (tap4 to tap0, cal and follow) cross the core on TopMetal2, which none of the blocks uses, and drop to the ladder's tracks on TopMetal1. The crossing costs no area, where a channel along the row's edge adds its height over the whole 1184 um, and these lines switch only during calibration and when the gain code changes. The trim bits and follow cross the lower part of the bias block on Metal5 to reach the logic.

| Pin | Edge | Layer |
|---|---|---|
| vdd | left | TopMetal2 |
| vss | left (the outer ring) | TopMetal1 |
| out, vcm | left | Metal5 |
| sin | bottom, under the ladder | Metal5 |
| en | bottom, under the strap gap | Metal4 |
| ibias | top, over the bias block | Metal5 |
| clk, gain2, gain1, gain0, done | right | Metal3 |

The macro measures 1184.38 um by 227.63 um (269,600 um2), 1.201 times the 224,460 um2 of its five cells' boxes, against at most 1.25 (`make macro` on commit 0395d60). On the same commit, `signoff run signoff/schwa_pga.toml -j 2` found no DRC violation in the kit's decks, matched LVS against build/netlist/schwa_pga_macro.spice (1762 devices and 12 ports), extracted 8,802 fF of wiring, accepted the LEF abstract build/layout/schwa_pga.lef, and caught by LVS the planted fault that leaves t3 open. `make rules` runs the project's LU.b and wide-metal scripts on the macro as well (no violation), and the kit's antenna deck (run_drc.py --antenna_only), run by hand on the same GDS, found none. The picture is drawn by doc/plot_layout.py, and the datasheet gives the pin map that doc/pin_map.py types out from the LEF abstract.

![schwa_pga layout](doc/schwa_pga_layout.png)

All four scripts take their drawing procedures from layout/procs.tcl, and in the whole-circuit configuration every row runs with the four cells extracted. Their extraction holds one floating body node per resistor strip and no other floating net (see below).

### Resistor bodies in the extraction and run time

Magic extracts the body of every rhigh and rppd strip as a node of its own, which signoff ties to ground through 1e15 Ohm, with the body's capacitance to the substrate and about 0.13 fF to each head. The kit's resistor models already count that capacitance at their terminals, so these nodes carry nothing. No way of drawing avoids them: the kit's own Magic generator cell for rhigh or rppd, extracted alone with the kit's rules, gives the same body node (marked FLOATING by ext2spice), because those rules give the resistor layers a capacitance of their own. There is one such node a strip, 66 in the ladder and 16 in the core.

Their cost lay in the linear solver, not in the time step. The calibration testbench at tt took 16,245 time points and about 46,000 iterations with the body nodes and in a copy of its extracted netlist without them, but Sparse 1.3 left 17,633 fill-ins against 3,580 and spent 67 s against 9 s factoring, 170 s against 90 s of analysis in all (hand runs of the run folder of `signoff sim signoff/schwa.toml calibration --corner tt --samples 0 -j 1` on commit b81fb5d, with `rusage all`, the two runs side by side). With KLU and the body nodes in place the same deck took 74 s and gave the same offset to 0.1 uV. The three whole-circuit testbenches (calibration, calibration_range and startup) now select KLU. They also start from a supply ramp with en low, the order the pins ask for, so every node starts at zero and the operating point needs no gmin or source stepping. With the supply already up, the powered-down circuit had needed gmin stepping at every corner and ngspice's transient fallback at slow_cold (operating-point runs of the old deck at the five corners and at seeds 3 and 7 of slow_cold, where the fallback itself failed in an operating-point run alone). More Newton iterations, a smaller pivot tolerance and KLU each left some slow_cold seeds on the fallback. Their gain windows are 60 us (gains 1 to 8) and the run ends at 2.49 ms, against 100 us and 2.8 ms before. The maximum step stays 0.5 us: with KLU, 1 us ran no faster (75.7 s against 74.6 s at tt) and moved t_ready by 1 us. They save only the 17 nodes that the figures script reads.

One calibration run at tt took 153.6 s of analysis with the deck of commit b81fb5d and 74.6 s with the new deck (both hand runs on this machine beside other work), and 90.5 s in the CI run of commit c7b5145, whose 45 calibration runs took 74 s to 94 s each, with no stepping or fallback note. With the bias and the comparator extracted as well, the CI run above took 96.1 s at tt and 87 s to 112 s a run, and 78.8 s in a hand run at tt.

## Set-up

On a fresh machine with the tools of this kind of machine (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenSTA, Magic, Netgen, KLayout, the IHP SG13G2 PDK under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME, and `signoff`), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make calibration` | installs the Python packages, builds the netlists and the co-simulated logic, and runs the whole circuit's calibration testbench at tt, printing its figures |
| `make test` | the same set-up, the drawn cells' GDS, the logic's routed block and the macro, then three streams side by side: `signoff run signoff/schwa.toml` whole (which runs the model, the logic's testbenches and its flow as testbenches), `signoff run signoff/schwa_pga.toml` for the macro, and in turn the unit tests (the model's known answers among them), the kit-rule scripts on the drawn cells and the macro, and the four drawn cells' own configurations (`signoff run signoff/schwa_core.toml`, and schwa_ladder, schwa_bias and schwa_comparator alike); every stream runs to its end and any failure fails |

`signoff` is the project's sign-off command, and a tool the project needs: it runs every testbench at the five corners and the 20 mismatch seeds, checks the drawn cells' DRC and LVS, extracts them, and holds each figure to the specification's limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which CI prints.

`make macro` assembles the macro from the drawn cells and the logic's routed block (`make logic-block`), and `make macro-netlist` writes its netlist with the logic as kit cells.

`make offset-record` writes the model's offset record (its tables and histogram, under doc/) from the last whole sign-off run in the tree. It is not part of CI.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| sin | input | sensor input |
| vcm | input | 0.4 V common mode and the ladder's foot, from a source under 500 Ohm |
| ibias | input | 1 uA nominal flowing into the pin |
| en | input | enable; low powers everything down and clears the trim. en must stay low until vdd is in range (1.08 V to 1.32 V) |
| clk | input | 100 kHz calibration clock |
| gain2, gain1, gain0 | input | codes 0 to 4 select gains 1, 2, 4, 8 and 16; codes 5 to 7 select 16 |
| out | output | vcm + G (sin - vcm) |
| done | output | high once the trim is set and the amplifier is in closed loop |

At 27 C and -40 C the output at gains 2, 4 and 16 spans 0.15 V to vdd - 0.3 V or more, so at gain 16 the input range is vcm - 15 mV to vcm + 23 mV at 1.08 V (signal_range testbench at tt and slow_cold; it does not sweep gain 8). At 85 C the lowest output at gains 8 and 16 lies above 0.15 V, so the low side of the gain-16 input range is narrower than vcm - 15 mV. At gain 1 the pair's common-mode range stops the output near 0.62 V at slow_cold (see Results).

### Port conditions

The amplifier holds every row of the Results under these conditions of use, which the testbenches apply:

| Port | Condition | Testbench and row |
|---|---|---|
| sin | source resistance up to 100 kOhm at every gain; at gain 1 the loop keeps 55 deg of phase margin up to 1 MOhm | loop, phase_margin_source (60.5 deg at worst) and phase_margin_source_1meg (62.6 deg at worst) |
| ibias | 0.9 uA to 1.1 uA into the pin from an untrimmed source, such as a cascoded PMOS mirror; the pin sits at 0.55 V to 0.66 V, at least 0.42 V below vdd | bias, ibias_headroom; loop and trim rows at 0.9 uA and 1.1 uA |
| vcm | source resistance under 500 Ohm, because the ladder's foot current flows through it (200 Ohm in the testbenches) | gain |
| en | low while vdd ramps into range | calibration and startup, both of which ramp vdd with en low |

Every testbench feeds ibias from bench/ibias_source.inc, a 1:1 cascoded PMOS mirror of kit devices whose reference legs hang on their own copy of vdd, so the power figures count the current the pin takes and nothing of the source's own.

### Drift after trim

The trim code is held while en stays high, so the offset follows temperature afterwards. With the code kept at 27 C, the offset moves by 0.18 mV on the nominal die and by at most 0.56 mV over the 20 mismatch seeds on the way to -40 C or 85 C (trim testbench, own stretch rows drift_after_trim and drift_after_trim_mismatch, the second missed at seed 20), at most 9.5 uV/K. The systematic part came from the mirror's drain levels (Design failures, "Offset drift after trim from the mirror's drain levels"). A part whose temperature has changed by more than 20 C since its last calibration should be re-enabled, to keep the offset within 0.5 mV (0.19 mV of drift and the 0.30 mV that calibration leaves at worst).

The startup testbench runs clk during the supply ramp, because the co-simulated logic sees no falling en and takes its reset from a clk edge while en is low.

## Calibration

A rising en powers the bias and starts the sequencer. After 8 clocks of start-up, the search runs from the MSB down, 32 clocks a bit, and done rises 200 clocks (2.0 ms) after en. For each bit the trial bit is set, the loop is closed at unity gain with inp on vcm for 8 clocks, then inn is moved to vcm for 24 clocks so the amplifier integrates its residual offset, and the comparator is strobed once in the last clock. The bit is kept when out ends above vcm. During the search the DAC carries one extra unit on the first-stage output side (half a step), which is removed at done, so the kept code is the nearest one rather than the one below. Then sin is connected, the tap of the selected gain closes, and done rises.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | xschem leaf schematics (schwa_opamp, schwa_trimdac, schwa_bias, schwa_ladder, schwa_comparator) and the SPICE levels above them (schwa_core, schwa_pga, and the logic as schwa_digital, co-simulated in one file and routed in the other) |
| layout/ | the Magic scripts that draw schwa_core, schwa_ladder, schwa_bias and schwa_comparator, the script that assembles them with the logic into the macro schwa_pga, and their shared drawing procedures |
| rtl/ | schwa_cal, the sequencer, SAR register and gain decoder, and its two-vector wrapper for d_cosim |
| model/ | the Python model of errors and noise, its testbench command, and the offset record |
| flow/ | the logic's flow script through the kit's stock OpenROAD flow, its constraints, pin sides and timing script, and the script that types out its gate-level netlist as kit cells in SPICE |
| bench/ | one ngspice testbench per figure group, the includes they share (the ADC load, the ibias source, the calibration testbenches' inputs), the calibration figures script, the start-up testbench's logic wrapper, and the logic's Verilator testbench and Icarus reset test (bench/logic/) |
| checks/ | own scripts for the kit's LU.b and wide-metal spacing rules |
| signoff/ | the sign-off configurations (whole circuit, the four drawn cells with their shared corners, the macro, and the crossings outside CI), the locked limits and the pending list |
| doc/ | the datasheet, the design review, the op-amp pre-sizing, the design notes, the crossings table, the offset record, the plot scripts and the macro's pin map script |
| tests/ | unit tests of the measurement code, the model and the kit-rule scripts, their own inputs (tests/cases/), and the planted faults |

## Operating point

Supply current by branch at tt, from the operating point that the gain testbench lists in `operating_point.txt`, in a run on the schematic of commit ab47ef2 (`signoff sim signoff/schwa.toml gain --corner tt --schematic`, out at vcm, trim code 32), because the extracted core renumbers its devices:

| Branch | Current |
|---|---|
| Bias input (the 1 uA is drawn from vdd by the testbench) | 1.000 uA |
| Bias PMOS reference leg | 0.100 uA |
| Bias cascode leg | 0.100 uA |
| Op-amp tail, 4 sources | 0.373 uA |
| Pair, each side | 0.188 uA and 0.185 uA |
| Mirror, each side | 0.152 uA and 0.155 uA |
| Second stage | 3.08 uA |
| Replica tail | 0.100 uA |
| Trim unit, each of 63 (drawn from the mirror nodes, inside the tail current) | 1.06 nA |
| Half-step unit (to vdd while follow is low) | 1.16 nA |
| Total from vdd, from the calibration testbench | 4.76 uA, 5.71 uW |

Since that run the bias has gained a 0.05 uA leg (MP3 into MB) that sets its NMOS cascode gates and a PMOS level shift at its input, and the pair, the mirror and the compensation have been resized (Design failures), and the calibration testbench of the CI run above reads 5.69 uW to 5.71 uW over the five gains at tt. The replica's divider also draws about 91 nA from the vcm pin while enabled. The comparator draws only leakage after calibration. The logic is co-simulated in these testbenches and draws no supply current in them, so the routed logic's leakage comes on top of every power figure here, and it is largest at the fast, hot corners.
