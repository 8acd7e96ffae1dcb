# Schwa self-calibrating programmable-gain amplifier

Schwa is a programmable-gain amplifier IP for the sensor input of a low-power microcontroller, on IHP SG13G2 sg13_lv devices at 1.2 V. It offers gains of 1, 2, 4, 8 and 16, drives the microcontroller's SAR ADC (2 pF behind its sampling switch), and draws 5.7 uW at the typical corner. Each time the part is enabled, an on-chip successive-approximation search trims the op-amp's input offset with a 6-bit current DAC in 2.0 ms, leaving an offset within 0.31 mV at every corner and over mismatch.

The amplifier is a two-stage Miller op-amp in weak inversion, wrapped in an rhigh feedback ladder whose Kelvin taps set the gain. A 0.49 pF lead capacitor keeps the loop stable at every tap. The trim DAC's unit current is the difference current of a replica of the input pair, so the trim step in input volts is a device ratio times a fixed fraction of vcm and holds over temperature. A PMOS-input StrongARM comparator reads the open-loop amplifier during calibration. The sequencer (schwa_cal) is synthesisable SystemVerilog.

## Block diagram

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
    +--[Clead 0.48pF]--+---------+   lead capacitor out to inn
    +--[TG cal]-- vcm  |         +--> comparator (StrongARM + SR latch): out against vcm --> dec
                 +-----+------+
                 | bias       |  wide-swing cascode mirror, power-down on en
                 +------------+
   logic (schwa_cal): en, clk, gain[2:0], dec --> trim[5:0], tap[4:0], follow, cal, strobe, done
```

The op-amp and the trim DAC form the drawn core (schwa_core), and the feedback ladder with its switches and lead capacitor is drawn as schwa_ladder. The bias (schwa_bias) and the comparator (schwa_comparator) are drawn as well, and the logic is delivered as RTL with a routed implementation on the kit's standard cells.

## Pins

| Pin | Direction | Function | Conditions |
|---|---|---|---|
| vdd | supply | positive supply | 1.08 V to 1.32 V |
| vss | supply | ground | |
| sin | analog input | sensor input | within the input range of the selected gain (see Signal range); source resistance up to 100 kOhm at every gain, and up to 1 MOhm at gain 1 |
| vcm | analog input | 0.4 V common mode, the ladder's foot and the comparator's reference | source resistance under 500 Ohm, because the ladder's foot current flows through it (characterised with 200 Ohm); the replica's divider draws about 91 nA while en is high |
| ibias | analog input | bias current, 1 uA nominal flowing into the pin | 0.9 uA to 1.1 uA from an untrimmed source; the pin sits at 0.55 V to 0.66 V, at least 0.42 V below vdd; it keeps sinking the current while en is low |
| en | digital input | enable, active high | must stay low until vdd is in range; low clears the trim and powers the amplifier down; its release is synchronised to clk |
| clk | digital input | calibration clock | 100 kHz |
| gain2, gain1, gain0 | digital input | gain code | codes 0 to 4 select gains 1, 2, 4, 8 and 16, codes 5 to 7 select 16; read only after done |
| out | analog output | vcm + G (sin - vcm) | drives the SAR ADC's 2 pF behind its sampling switch |
| done | digital output | calibration finished, amplifier in closed loop at the selected gain | high 200 clk cycles after en rises |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| vcm | | 0.4 | | V |
| vcm source resistance | | 200 | 500 | Ohm |
| Bias current into ibias | 0.9 | 1.0 | 1.1 | uA |
| sin source resistance | | 10 | 100 | kOhm |
| clk frequency | | 100 | | kHz |
| Load on out | | 2 pF behind a switch | | |

## Characteristics

Every figure below is from the CI run on a clean clone of commit f23d19e (`bash .ci/run` with an empty HOME, 25.8 minutes on 8 cores), over the five corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, slow passives), slow_hot (ss, 1.08 V, 85 C, slow passives), fast_hot (ff, 1.32 V, 85 C, fast passives) and fast_hot_slow_passives (ff, 1.32 V, 85 C, slow passives). The figures come from transistors, with all four drawn analog blocks (the core with the op-amp and the trim DAC, the ladder, the bias and the comparator) extracted with their wiring capacitance, and the kit's standard-cell buffers between the logic and the analog blocks from the kit's SPICE netlist. Min and max are over the corners and, where a row has them, its signal levels, gains and ADC switch states. Typ is the tt value. The tables were typed out by doc/characteristics.py from that run's values.csv.

| Characteristic | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Supply power at tt alone, min and max over the five gains | 5.682 | 5.682 to 5.699 | 5.699 | uW |
| Calibration done and out within 0.1% at gain 16, from en | 2.009 | 2.023 | 2.031 | ms |
| Open-loop DC gain, ladder loading | 75.16 | 82.6 | 90.3 | dB |
| Gain-bandwidth product, abs(T) f at 100 kHz | 1.175 | 1.542 | 1.716 | MHz |
| Phase margin, gain 1 | 58.81 | 64.89 | 71.97 | deg |
| Phase margin, gain 2 | 82.34 | 96.31 | 96.31 | deg |
| Phase margin, gain 16 | 103.7 | 120.7 | 125.1 | deg |
| Gain error, gain 16 | -0.3073 | -0.151 | -0.06666 | % |
| Input offset after calibration, nominal die | -0.2991 | -0.09065 | 0.08416 | mV |
| Input noise at 10 kHz, gain 16 (.noise estimate) | 134 | 151.1 | 176.9 | nV/rtHz |
| Feedback ladder resistance | 4.549 | 6.939 | 10.09 | MOhm |
| Trim step, referred to the input | 0.4104 | 0.4367 | 0.4782 | mV |
| Trim span each side of mid code | 12.92 | 13.76 | 15.06 | mV |
| Offset after calibration, 10 mV injected | -0.2998 | -0.09544 to -0.08735 | -0.06711 | mV |
| Offset after calibration from a supply ramp | -0.2991 | -0.09065 | 0.08416 | mV |
| Overload recovery to 0.1%, gain 16 | 22.33 | 29.95 | 41.37 | us |
| Acquisition to 0.5 LSB of 12 bits, gain 1 | 1.365 | 1.788 | 2.141 | us |
| Acquisition to 0.5 LSB of 12 bits, gain 16 | 14.92 | 20.38 | 28.37 | us |
| Phase margin, gain 1, sin at 0.15 V, 0.4 V and 0.6 V | 58.66 | 64.89 to 66.72 | 71.97 | deg |
| Phase margin, gain 2, out at 0.15 V and 0.8 V | 79.64 | 96.2 to 97.05 | 97.05 | deg |
| Gain margin, gains 1, 2 and 16, ADC switch closed and open | 17.97 | 20.74 to 30.22 | 51.83 | dB |
| Phase margin, gains 1, 2 and 16, ADC switch open | 80.13 | 87.79 to 129.4 | 133.1 | deg |
| Bias cascode margin above saturation | 4.656 | 4.995 | 5.284 | kT/q |
| Phase margin, gains 1 and 2, 100 kOhm on sin | 57.05 | 63.06 to 95.35 | 95.35 | deg |
| Phase margin, gain 1, 1 MOhm on sin | 59.09 | 65.34 | 72.55 | deg |
| Gain-bandwidth product, ibias 0.9 uA and 1.1 uA | 1.073 | 1.41 to 1.669 | 1.853 | MHz |
| Phase margin, gains 1, 2 and 16, ibias 0.9 uA and 1.1 uA | 58.23 | 64.1 to 125 | 130.5 | deg |
| Gain margin, gains 1, 2 and 16, both switch states, ibias 0.9 uA and 1.1 uA | 16.51 | 19.25 to 31.38 | 56.62 | dB |
| vdd less the ibias pin's voltage, ibias 0.9 uA to 1.1 uA | 0.4199 | 0.5776 to 0.5954 | 0.7683 | V |
| Bias cascode margin, ibias 0.9 uA and 1.1 uA | 4.326 | 4.674 to 5.298 | 5.614 | kT/q |
| Trim step, ibias 0.9 uA and 1.1 uA | 0.4035 | 0.4325 to 0.4407 | 0.4789 | mV |
| Trim span, ibias 0.9 uA and 1.1 uA | 12.71 | 13.62 to 13.88 | 15.08 | mV |
| Offset drift at the 27 C code, -40 C and 85 C | 0.178 | 0.178 | 0.178 | mV |

Power is stated at tt alone, at each of the five gains, and includes the 1 uA drawn into ibias. The pre-trim offset sigma of the 20 mismatch seeds is 1.025 mV at tt and 0.881 mV at slow_cold. The rows over those seeds, each simulated at tt and slow_cold:

| Characteristic | Corner | Min | Max | Seeds | Unit |
|---|---|---|---|---|---|
| Input offset after calibration | tt | -0.182 | 0.1941 | 20 | mV |
| Input offset after calibration | slow_cold | -0.1714 | 0.1778 | 20 | mV |
| Gain error at gain 16, offset taken out | tt | -0.3794 | 0.05329 | 20 | % |
| Gain error at gain 16, offset taken out | slow_cold | -0.2925 | 0.1381 | 20 | % |
| Larger of the gain-16 and gain-2 tap ratio errors | tt | -0.1994 | 0.3983 | 20 | % |
| Larger of the gain-16 and gain-2 tap ratio errors | slow_cold | -0.2017 | 0.3961 | 20 | % |
| Trim step | tt | 0.4246 | 0.4507 | 20 | mV |
| Trim step | slow_cold | 0.3988 | 0.4212 | 20 | mV |
| Trim span each side of mid code | tt | 13.36 | 14.17 | 20 | mV |
| Trim span each side of mid code | slow_cold | 12.54 | 13.23 | 20 | mV |
| Offset drift at the 27 C code, -40 C and 85 C | tt | 0.0577 | 0.5616 | 20 | mV |
| Largest trim step error, abs(step/lsb - 1) | tt | 0.04731 | 0.2842 | 20 | LSB |
| Largest trim step error, abs(step/lsb - 1) | slow_cold | 0.06991 | 0.3768 | 20 | LSB |

The gain error over mismatch is read from the calibration testbench, as out at gain 16 with sin at vcm + 20 mV less 16 times the offset, over 320 mV. The tap ratio errors come from the ladder testbench on the extracted ladder, where the gain-16 tap's sigma is 0.15% over the 20 seeds at each corner.

Input noise is an estimate from .noise, because ngspice has no periodic noise analysis. It misses the 150 nV/rtHz stretch goal at slow_hot (176.9), fast_hot_slow_passives (173.4), fast_hot (168.6) and tt (151.1). The pair's thermal noise and the ladder's tap resistance are the largest terms, and a lower figure would take more tail and second-stage current than the 6 uW power goal leaves. The pair's gate area, cut to a third for the loop's margin with a high-impedance source, and the smaller mirror that holds the drift after trim add flicker noise (164.3 nV/rtHz at slow_hot before both).

## Model against transistors

A Python model (model/schwa_model.py) reads gm, gds, gmb, the drain current and its noise from ngspice's operating point of the core, found by connection in the extracted netlist, at the corner being run. It forms each stage's gain as gm times Rout, GBW as gm1/(2 pi Cc), phase margin as 90 degrees minus atan(gm1 CL/(gm2 Cc)) minus atan(gm1/gm2), the gain error from the loop gain, the trim step as twice the unit current over gm1, and the input noise from the pair, the degenerated mirror, the DAC units and the ladder's tap resistance. Every gm is held to the weak-inversion ceiling I/(n Ut), with n from gmb/gm, and no device reached it at any corner. The model testbench runs the loop at gain 1 in the same deck, so the transistor figures below come from the same netlist and corner. Same run as above.

| Corner | GBW model / transistors (MHz) | Error (%) | gm2/gm1 | A0 model / transistors (dB) | PM model / transistors (deg) | Gain error, gain 16 (%) | Noise (nV/rtHz) | Trim step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.649 / 1.542 | 7.0 | 11.60 | 84.3 / 82.6 | 64.6 / 64.9 | -0.098 | 151.5 | 0.434 |
| slow_cold | 1.830 / 1.716 | 6.7 | 11.44 | 92.5 / 90.3 | 64.2 / 72.0 | -0.038 | 134.0 | 0.405 |
| slow_hot | 1.264 / 1.175 | 7.6 | 11.72 | 81.4 / 79.8 | 64.8 / 66.6 | -0.136 | 178.3 | 0.452 |
| fast_hot | 1.571 / 1.455 | 7.9 | 11.47 | 76.8 / 75.2 | 64.3 / 58.8 | -0.231 | 170.4 | 0.474 |
| fast_hot_slow_passives | 1.286 / 1.190 | 8.1 | 11.48 | 80.0 / 78.0 | 64.3 / 66.1 | -0.160 | 177.2 | 0.475 |

The model's GBW is 6% to 8% above the transistors at every corner, within the 20% that the specification allows, and gm2/gm1 is 11.4 to 11.7. The model's phase margin leaves out the nulling resistor, the mirror's doublet, the input capacitor and the lead capacitor, so it differs from the loop by up to 11 degrees (slow_cold). Its gain error leaves out the vcm source's 200 Ohm, which accounts for about -0.05% of the transistors' figure. Its noise lies within 4 nV/rtHz of the .noise figure at every corner.

## Signal range

The signal range is the output span over which the incremental gain stays within 1% of nominal, from a DC sweep of sin (signal_range testbench, same run).

| Gain | tt | slow_cold | Input range at slow_cold |
|---|---|---|---|
| 1 | 0.129 V to 0.817 V | 0.117 V to 0.628 V | 0.117 V to 0.628 V |
| 2 | 0.078 V to 1.146 V | 0.056 V to 0.857 V | 0.228 V to 0.629 V |
| 4 | 0.097 V to 1.101 V | 0.069 V to 1.021 V | 0.317 V to 0.555 V |
| 16 | 0.142 V to 1.052 V | 0.106 V to 0.966 V | 0.382 V to 0.435 V |

At gains 2 to 16 the output stage sets the range. At 85 C the lowest output at gains 8 and 16 lies above 0.15 V, because the second stage's pull-down (M5 under its cascode M5B) leaves saturation at a higher output when hot, and the low side of the gain-16 input range is narrower there than at 27 C and -40 C. The testbench runs at tt and slow_cold only, and does not sweep gain 8. At gain 1 the pair's input follows out, and the pair's upper common-mode limit stops it near 0.82 V at tt and 0.63 V at slow_cold, so the 0.3 V headroom goal is missed at gain 1 (0.383 V at tt, 0.452 V at slow_cold).

## Calibration

A rising en powers the bias and starts the sequencer through a two-stage synchroniser. After 8 clocks of start-up, the search runs from the MSB down, 32 clocks a bit. For each bit the trial bit is set, the loop is closed at unity gain with inp on vcm for 8 clocks, then inn is moved to vcm for 24 clocks so that the amplifier integrates its residual offset, and the comparator is strobed in the last clock. The bit is kept when out ends above vcm. During the search the DAC carries half a step more on the first-stage output side, so the kept code is the nearest one. done rises at the 200th clock (2.0 ms at 100 kHz), sin is connected, and the selected tap closes. The trim is held while en stays high, and the gain pins act at once after done.

![calibration at tt](calibration_tt.png)

The record above is the calibration testbench at tt in the same run, plotted by doc/plot_calibration.py: the whole circuit on transistors, the logic co-simulated with Verilator through d_cosim, gain 16 with sin at vcm + 20 mV, then sin at vcm, then gains 1, 2, 4 and 8.

## Loop gain and noise

The loop gain is broken at the pair's inverting gate (Middlebrook's double injection), with the tap, the lead capacitor and the ADC load inside the loop (loop testbench at tt, same run, plotted by doc/plot_loop_noise.py).

![loop gain at every gain, tt](loop_gain_tt.png)

![input noise spectrum at every corner](noise_spectrum.png)

## Stability over the signal range and with the ADC idle

The loop testbench takes the output's operating point, the ADC switch state, the source resistance on sin and the bias current as parameters. With the switch open, as between samples, out carries only the switch's own capacitance and the hold plate is discharged. Figures from the same run, every corner:

| Case | Worst | Where | Limit |
|---|---|---|---|
| Phase margin, gain 1, sin at 0.15 V, 0.4 V and 0.6 V | 58.7 deg | fast_hot, 0.6 V | at least 55 deg |
| Phase margin, gain 2, out at 0.15 V and 0.8 V | 79.6 deg | fast_hot, 0.15 V | at least 55 deg |
| Gain margin, gains 1, 2 and 16, switch closed and open | 18.0 dB | slow_cold, gain 1, open | at least 10 dB |
| Phase margin, gains 1, 2 and 16, switch open | 80.1 deg | fast_hot, gain 1 | at least 55 deg |
| Phase margin, gains 1 and 2, 100 kOhm on sin | 57.1 deg | fast_hot, gain 1 | at least 55 deg |
| Phase margin, gain 1, 1 MOhm on sin (stretch) | 59.1 deg | fast_hot | at least 55 deg |
| GBW, ibias 0.9 uA and 1.1 uA | 1.073 MHz | slow_hot, 0.9 uA | at least 1 MHz |
| Phase margin, gains 1, 2 and 16, ibias 0.9 uA and 1.1 uA | 58.2 deg | fast_hot, gain 1, 0.9 uA | at least 55 deg |
| Gain margin, gains 1, 2 and 16, both switch states, ibias 0.9 uA and 1.1 uA | 16.5 dB | slow_cold, gain 1, open, 1.1 uA | at least 10 dB |

Above the nulling zero the loop gain flattens near gm1 Rz, which sets the gain margin at slow_cold with the switch open, while the output pole sets the phase margin at fast_hot with the switch closed. Rz (400 squares of rppd) and Cc (0.46 pF) sit between the two. At gain 1 the tail follows out, and the pair's gate capacitance returns part of the loop's signal into inp through the source resistance, so the pair is kept small (2 x 4.8/3 a side) and an 18 um cap_cmim on inp divides what is left for sources near 1 MOhm.

## Offset before and after trim

The offset record runs the model 1000 times a corner (`make offset-record`, outside CI). Each draw takes the nominal die's own pre-trim offset from the calibration testbench, adds a random offset with the sigma that the kit's threshold mismatch gives for the pair and the degenerated mirror at their areas, and gives each group of the trim DAC its own current error: the four lower binary groups, the half-step unit, and the three 16-unit segments that the two upper bits steer. The search then runs on the trim step and half step that the trim testbench measured at that corner. The red ticks are the 20 transistor seeds of the same run. The offset record's own tables hold every figure.

![offset before and after trim](offset_histogram.png)

| Figure | tt, model | tt, 20 seeds | slow_cold, model | slow_cold, 20 seeds |
|---|---|---|---|---|
| Pre-trim mean | 0.115 mV | 0.639 mV | -0.123 mV | 0.283 mV |
| Pre-trim sigma | 1.104 mV | 1.025 mV | 0.854 mV | 0.881 mV |
| Post-trim sigma | 0.127 mV | 0.122 mV | 0.121 mV | 0.115 mV |
| Post-trim largest magnitude | 0.281 mV | 0.194 mV | 0.279 mV | 0.178 mV |
| Outside 1 mV | 0 of 1000 | 0 of 20 | 0 of 1000 | 0 of 20 |

The model's pre-trim sigma is 8% above the 20 seeds of this run at tt and 3% below them at slow_cold, and a sigma from 20 samples carries about 16% uncertainty of its own. After trim the two agree within about 0.01 mV in sigma, because the residual is set by the step and the rounding and not by the pre-trim spread.

The calibration holds its code while en stays high, so the offset follows temperature afterwards. With the code kept at 27 C, the offset moves by 0.18 mV on the nominal die and by at most 0.56 mV over 20 mismatch seeds on the way to -40 C or 85 C (trim testbench on the extracted core, tt), which is at most 9.5 uV/K (seed 20, 27 C to 85 C). The 0.5 mV stretch goal over the seeds is missed at seed 20 and stands on the pending list. Re-enable the part after its temperature has changed by more than 20 C since the last calibration: 20 C moves the offset by at most 0.19 mV, which with the 0.30 mV that calibration leaves at worst keeps it within 0.5 mV.

## Overload recovery

After 5 ms at gain 16 with sin at vcm + 100 mV (out at the top rail), sin steps to vcm + 10 mV, and out returns to within 0.1% of its final signal in 29.9 us at tt and at most 41.3 us at every corner (overload testbench, trim held at mid code, same run). Each of the mirror's bypass capacitors (C3 and C4, 0.9 pF of cap_cmim at the kit's 1.5 fF/um2) sits across its degeneration resistor (326 squares of rhigh, 0.44 MOhm at tt), a time constant of 0.4 us from these netlist values. The testbench shows no slower memory of the overload: out enters the 0.1% band within 42 us of the step and stays in it for the remaining 3 ms of the run.

## Acquisition

The sampling testbench discharges the ADC's 2 pF hold capacitor between samples and closes the switch onto out. The acquisition time runs from the switch closing until the hold voltage stays within 0.5 LSB of 12 bits (vdd/8192) of its final value (same run).

| Corner | Gain 1 | Gain 16 |
|---|---|---|
| tt | 1.01 us | 20.5 us |
| slow_cold | 1.36 us | 28.4 us |
| slow_hot | 1.33 us | 25.3 us |
| fast_hot | 1.15 us | 15.1 us |
| fast_hot_slow_passives | 1.48 us | 25.1 us |

At gain 1 the time is mostly slewing, because charge sharing pulls out to about 0.06 V and the second stage's 3 uA source then charges the hold capacitor at about 1.25 V/us. At gain 16 the lead capacitor carries most of the output's dip onto inn, and after the loop has settled out recovers in a slow mode set by the tap resistance and the lead capacitor, with a smaller mode of the ladder's distributed substrate capacitance behind it. The ladder's 1.8 pF of substrate capacitance, which its matching needs, makes that mode slower than before the ladder was rebuilt (22.2 us at slow_cold). The 25 us stretch goal is missed at slow_cold (28.4 us), slow_hot (25.3 us) and fast_hot_slow_passives (25.1 us), so at gain 16 the sampling switch should stay closed for 30 us, or the sample rate be held to 16 kSa/s, where the band allows. The lead capacitor was sized for this figure (design notes, "Acquisition at gain 16 after the ladder was rebuilt" and "Acquisition at gain 16 after the loop was rebalanced").

## Power-down

With en low the bias is off, every tap is open, sin stays on the pair's gate, and the registers hold their reset state.

| Pin | With en low |
|---|---|
| vdd | 1.001 uA to 1.149 uA in all, of which 1 uA is the current driven into ibias; this counts the analog blocks and the kit's buffers with the logic co-simulated, and the routed logic's leakage comes on top, largest at the fast, hot corners |
| ibias | still sinks the 1 uA from its source; turn the source off to save it |
| vcm | no DC current once out has settled, because the replica's divider is cut and out is pulled toward vcm through the ladder |
| sin | on the pair's gate through the input switch, gate leakage only |
| out | drifts toward vcm through the 6.9 MOhm ladder |
| clk, gain2 to gain0 | ignored; clk edges while en is low hold the reset state |
| done | low |

The supply current comes from the startup testbench, which ramps vdd with en low and reads i(vdd) just before en rises (same run, five corners).

## Logic

schwa_cal is synthesisable SystemVerilog (rtl/schwa_cal.sv) with 20 flip-flops, every one cleared while en is low.

| Register | Bits | Function |
|---|---|---|
| enable_sync | 2 | release of en, synchronised to clk |
| phase | 5 | clock within the start-up or the bit |
| bit_count | 3 | bits decided, MSB first |
| searching, open_loop, strobe, done | 1 each | sequencer state and outputs |
| trim | 6 | trim code, held after done |

A self-checking testbench under Verilator runs 274 searches against a behavioural amplifier and comparator: offsets across and beyond the trim range, done at clock 200, the tap for every gain code, no tap change from the gain pins before done, en dropped in mid-search, clk stopped, and starts from random and overwritten register states (0 failures in the run above). A reset test in Icarus starts every register unknown, holds en low for one clock, and counts unknown output bits (0). The kit's stock OpenROAD flow (flow/run.sh) places and routes schwa_cal in 153 cells on a 140 um square die, with 0 router, antenna and KLayout DRC violations (the kit's density rules are left to the chip's fill), and a worst slack of 0.294 ns at the slow corner and 0.124 ns at the fast corner with 5% derates, both on hold in the synchroniser. With its pins placed on the two sides that face the analog blocks and the macro's edge, the slack is 0.274 ns and 0.116 ns (`signoff run signoff/schwa.toml -j 7` on commit 0ba5fd5). Setup slack is about 3 us at a 10 us clock.

## Layout

The four analog blocks are drawn by one Magic script each in layout/, on the kit's device generators and a small set of shared drawing procedures (layout/procs.tcl). Each has its own sign-off configuration with zero DRC errors in the kit's deck, an LVS match by netgen, an own row on the extracted cell and a planted layout fault (same run).

| Cell | Size | Area | Own row, extracted | Planted fault |
|---|---|---|---|---|
| schwa_core | 731 um by 202 um | 147,476 um2 | GBW at unity gain, 1.204 MHz at slow_hot (at least 1 MHz) | one finger of the pair on the other input, caught by LVS |
| schwa_ladder | 187 um by 214 um | 39,941 um2 | ladder resistance, 4.55 MOhm at fast_hot (at least 4 MOhm) | gain-16 and gain-8 taps swapped, caught by LVS |
| schwa_bias | 157 um by 87 um | 13,698 um2 | smallest margin above saturation, 4.66 kT/q at fast_hot (at least 4 kT/q) | an output leg's gate on the wrong net, caught by LVS |
| schwa_comparator | 105 um by 36 um | 3,745 um2 | smallest input decided in both senses, 0.55 mV at tt (at most 1 mV) | the pair's gates swapped, caught by the row |

The core's pair is common-centroid with dummies, the mirror and its degeneration are interleaved, and the trim units sit in two facing columns around a bus channel, in three ring blocks for the three 16-unit segments, with every group's centroid on the array's.

![schwa_core layout](schwa_core_layout.png)

The ladder's 64 unit strips stand in one row in the order 0..15, 15..0, 0..15, 15..0, so the four strips of every segment share the array's centroid, with a dummy strip at each end shorted to vss. Each Kelvin tap leaves its strip's head on a wire of its own, apart from the joint that carries the ladder current. The tap, cal and input switches, the inverters and the lead capacitor sit below the array inside one guard ring. DRC is clean and LVS matches in the ladder's own configuration, whose row holds the extracted ladder at 4.55 MOhm or more (fast_hot), and a planted fault that swaps the gain-16 and gain-8 taps in the drawing fails LVS (same run).

![schwa_ladder layout](schwa_ladder_layout.png)

The bias block's mirror devices stand in columns that share one poly gate row, every leg split in halves placed symmetrically about the reference's centre, with end dummies and the cascodes matched the same way.

![schwa_bias layout](schwa_bias_layout.png)

The comparator's pair is split in halves placed ABBA about the tail switch, and the latch, its reset devices, the clock inverter and the SR latch sit in mirrored slots about the pair's axis. Mirrored nets run on neighbouring tracks of one extent between vss shields. The comparator alone, with the open-loop output's 3.6 MOhm and the ADC load on its input, decides 0.55 mV right in both senses at tt, slow_cold and slow_hot, 0.4 mV at fast_hot and 0.3 mV at fast_hot_slow_passives, with 1.0 mV to 2.3 mV of kickback on its input.

![schwa_comparator layout](schwa_comparator_layout.png)

## Macro

The whole amplifier is delivered as one macro, schwa_pga, assembled by layout/schwa_pga.tcl from the four drawn analog blocks, the logic's routed block from the kit's stock flow, and one kit buffer (sg13g2_buf_1) that drives the bias block's enable. The blocks stand in one row: the ladder, the core, the bias block turned a quarter, and a column with the comparator above the logic, which sits in a guard ring of its own with the bias block and a strap gap between it and the core. vss and vdd rings on TopMetal1 and TopMetal2 go round the row. The ladder's controls cross the core on TopMetal2, which no block uses. Every pin is on metal at the macro's edge, and the LEF abstract (build/layout/schwa_pga.lef) carries the pins and an obstruction over the rest.

![schwa_pga layout](schwa_pga_layout.png)

The macro measures 1184.38 um by 227.63 um (269,600 um2), 1.201 times the 224,460 um2 of its five cells' boxes. Its configuration (signoff/schwa_pga.toml) passed DRC in the kit's deck, LVS by netgen against its netlist with the logic as the flow's kit cells (1762 devices and 12 ports), extraction and the LEF check, and its planted fault (the strap of t3 left open between the logic and the core) failed LVS (`signoff run signoff/schwa_pga.toml -j 2` on commit a77a4b0). The calibration of the macro with the logic at transistor level has not been simulated to done, and a start-up testbench of the extracted macro stands in for it (README, The macro).

The pin map below was typed out by doc/pin_map.py from the LEF abstract of `make macro`:

Outline 1184.38 um by 227.63 um, origin at the lower left corner.

| Pin | Direction | Layer | Edge and place |
|---|---|---|---|
| vdd | inout | TopMetal2 | left, y = 124.8 um |
| vss | inout | TopMetal1 | left, y = 113.8 um |
| sin | input | Metal5 | bottom, x = 158.8 um |
| vcm | input | Metal5 | left, y = 46.8 um |
| ibias | input | Metal5 | top, x = 939.9 um |
| en | input | Metal4 | bottom, x = 1018.0 um |
| clk | input | Metal3 | right, y = 54.2 um |
| gain2 | input | Metal3 | right, y = 104.6 um |
| gain1 | input | Metal3 | right, y = 113.0 um |
| gain0 | input | Metal3 | right, y = 108.8 um |
| out | output | Metal5 | left, y = 47.6 um |
| done | output | Metal3 | right, y = 83.6 um |

| View | File | Made by |
|---|---|---|
| Leaf schematics | circuit/*.sch (xschem) | hand, except schwa_trimdac and schwa_comparator, typed out by the scripts beside them |
| Levels above the leaves | circuit/schwa_core.spice, circuit/schwa_pga.spice, circuit/schwa_digital.spice (co-simulated logic), circuit/schwa_digital_routed.spice (routed logic) | hand |
| Netlists | build/netlist/*.spice | `make netlists` |
| Macro netlist, every block at transistor level | build/netlist/schwa_pga_macro.spice | `make macro-netlist` |
| Analog layouts | build/layout/schwa_core.gds, schwa_ladder.gds, schwa_bias.gds, schwa_comparator.gds | `make layout` from layout/*.tcl |
| Macro layout and LEF abstract | build/layout/schwa_pga.gds, build/layout/schwa_pga.lef | `make macro` from layout/schwa_pga.tcl |
| Logic RTL | rtl/schwa_cal.sv | hand |
| Logic routed block | build/flow/run/results/ihp-sg13g2/schwa_cal/base/6_final.gds, .v, .def, .spef | `make logic-block` (flow/run.sh) |
| Logic as kit cells in SPICE | build/netlist/schwa_cal.spice | flow/spice_netlist.py |
| Co-simulation library of the logic | build/cosim/schwa_cal.so | `make cosim` |
| Model | model/schwa_model.py | hand |
