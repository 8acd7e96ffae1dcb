# Schwa self-calibrating programmable-gain amplifier

Schwa is a programmable-gain amplifier IP for the sensor input of a low-power microcontroller, on IHP SG13G2 sg13_lv devices at 1.2 V. It offers gains of 1, 2, 4, 8 and 16, drives the microcontroller's SAR ADC (2 pF behind its sampling switch), and draws 5.7 uW at the typical corner. Each time the part is enabled, an on-chip successive-approximation search trims the op-amp's input offset with a 6-bit current DAC in 2.0 ms, leaving an offset within 0.25 mV at every corner and over mismatch.

The amplifier is a two-stage Miller op-amp in weak inversion, wrapped in an rhigh feedback ladder whose Kelvin taps set the gain. A 0.2 pF lead capacitor keeps the loop stable at every tap. The trim DAC's unit current is the difference current of a replica of the input pair, so the trim step in input volts is a device ratio times a fixed fraction of vcm and holds over temperature. A PMOS-input StrongARM comparator reads the open-loop amplifier during calibration. The sequencer (schwa_cal) is synthesisable SystemVerilog.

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
    +--[Clead 0.2 pF]--+---------+   lead capacitor out to inn
    +--[TG cal]-- vcm  |         +--> comparator (StrongARM + SR latch): out against vcm --> dec
                 +-----+------+
                 | bias       |  wide-swing cascode mirror, power-down on en
                 +------------+
   logic (schwa_cal): en, clk, gain[2:0], dec --> trim[5:0], tap[4:0], follow, cal, strobe, done
```

The op-amp and the trim DAC form the drawn core (schwa_core). The bias, ladder and comparator are schematics, and the logic is delivered as RTL with a routed implementation on the kit's standard cells.

## Pins

| Pin | Direction | Function | Conditions |
|---|---|---|---|
| vdd | supply | positive supply | 1.08 V to 1.32 V |
| vss | supply | ground | |
| sin | analog input | sensor input | within the input range of the selected gain (see Signal range); characterised from a 10 kOhm source |
| vcm | analog input | 0.4 V common mode, the ladder's foot and the comparator's reference | source resistance under 500 Ohm, because the ladder's foot current flows through it (characterised with 200 Ohm); the replica's divider draws about 91 nA while en is high |
| ibias | analog input | bias current, 1 uA flowing into the pin | the pin keeps sinking the 1 uA while en is low |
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
| Bias current into ibias | | 1.0 | | uA |
| clk frequency | | 100 | | kHz |
| Load on out | | 2 pF behind a switch | | |

## Characteristics

Every figure below is from the whole signoff run of `make test` on commit bca24fd (2026-12-25), over the five corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, slow passives), slow_hot (ss, 1.08 V, 85 C, slow passives), fast_hot (ff, 1.32 V, 85 C, fast passives) and fast_hot_slow_passives (ff, 1.32 V, 85 C, slow passives). The figures come from transistors, with the drawn core (op-amp and trim DAC) extracted with its wiring capacitance and the bias, ladder and comparator simulated from their schematics. Min and max are over the corners, and Typ is the tt value. The table was typed out by doc/characteristics.py from that run's values.csv. CI on a clean clone of commit 2a5c190 gave the same values.csv line for line.

| Characteristic | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Supply power, every gain | 5.697 | 5.697 to 5.714 | 5.714 | uW |
| Calibration done and out within 0.1% at gain 16, from en | 2.01 | 2.013 | 2.021 | ms |
| Open-loop DC gain, ladder loading | 75.29 | 82.92 | 91.09 | dB |
| Gain-bandwidth product, abs(T) f at 100 kHz | 1.207 | 1.578 | 1.772 | MHz |
| Phase margin, gain 1 | 62.24 | 67.58 | 71.33 | deg |
| Phase margin, gain 2 | 69.54 | 79.11 | 88.42 | deg |
| Phase margin, gain 16 | 106.1 | 123.3 | 129.6 | deg |
| Gain error, gain 16 | -0.3162 | -0.1619 | -0.07782 | % |
| Input offset after calibration, nominal die | -0.08725 | 0.08534 | 0.1144 | mV |
| Input noise at 10 kHz, gain 16 (.noise estimate) | 129.7 | 142.4 | 167.6 | nV/rtHz |
| Feedback ladder resistance | 5.029 | 7.673 | 11.16 | MOhm |
| Trim step, referred to the input | 0.4126 | 0.4364 | 0.4765 | mV |
| Trim span each side of mid code | 12.99 | 13.73 | 14.99 | mV |
| Offset after calibration, 10 mV injected | -0.1639 | 0.07866 to 0.08074 | 0.2158 | mV |
| Offset after calibration from a supply ramp | -0.08725 | 0.07953 | 0.1144 | mV |
| Overload recovery to 0.1%, gain 16 | 20.02 | 22.03 | 29.7 | us |
| Acquisition to 0.5 LSB of 12 bits, gain 1 | 1.631 | 1.996 | 2.48 | us |
| Acquisition to 0.5 LSB of 12 bits, gain 16 | 13.38 | 16.54 | 22.15 | us |

Power is stated at tt alone, at each of the five gains, and includes the 1 uA drawn into ibias. The offset after calibration over 20 mismatch seeds at tt and at slow_cold lies between -0.191 mV and 0.228 mV, and the pre-trim offset sigma of those seeds is 0.459 mV at tt and 0.376 mV at slow_cold. Over the same seeds the trim step lies between 0.401 mV and 0.449 mV, and the span each side of mid code is at least 12.61 mV. The search settled on codes 31 to 35.

Input noise is an estimate from .noise, because ngspice has no periodic noise analysis. It misses the 150 nV/rtHz stretch goal at slow_hot (167.6), fast_hot_slow_passives (164.7) and fast_hot (155.9). The pair's thermal noise and the ladder's tap resistance are the largest terms (109 nV/rtHz and 99 nV/rtHz at slow_hot, from the model), and a lower figure would take more tail and second-stage current than the 6 uW power goal leaves.

## Model against transistors

A Python model (model/schwa_model.py) reads gm, gds, gmb, the drain current and its noise from ngspice's operating point of the core, found by connection in the extracted netlist, at the corner being run. It forms each stage's gain as gm times Rout, GBW as gm1/(2 pi Cc), phase margin as 90 degrees minus atan(gm1 CL/(gm2 Cc)) minus atan(gm1/gm2), the gain error from the loop gain, the trim step as twice the unit current over gm1, and the input noise from the pair, the degenerated mirror, the DAC units and the ladder's tap resistance. Every gm is held to the weak-inversion ceiling I/(n Ut), with n from gmb/gm, and no device reached it at any corner. The model testbench runs the loop at gain 1 in the same deck, so the transistor figures below come from the same netlist and corner. Same run as above.

| Corner | GBW model / transistors (MHz) | Error (%) | gm2/gm1 | A0 model / transistors (dB) | PM model / transistors (deg) | Gain error, gain 16 (%) | Noise (nV/rtHz) | Trim step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.672 / 1.578 | 6.0 | 11.65 | 84.5 / 82.9 | 64.7 / 67.6 | -0.095 | 141.7 | 0.436 |
| slow_cold | 1.874 / 1.772 | 5.7 | 11.48 | 93.4 / 91.1 | 64.3 / 66.3 | -0.034 | 127.6 | 0.410 |
| slow_hot | 1.285 / 1.207 | 6.5 | 11.72 | 81.3 / 79.9 | 64.8 / 70.4 | -0.137 | 166.0 | 0.454 |
| fast_hot | 1.597 / 1.488 | 7.4 | 11.51 | 76.6 / 75.3 | 64.4 / 62.2 | -0.235 | 155.5 | 0.476 |
| fast_hot_slow_passives | 1.308 / 1.219 | 7.3 | 11.51 | 80.2 / 78.5 | 64.4 / 71.3 | -0.156 | 165.1 | 0.477 |

The model's GBW is 6% to 7% above the transistors at every corner, within the 20% that the specification allows, and gm2/gm1 is 11.5 to 11.7. The model's phase margin leaves out the nulling resistor, the mirror's doublet and the lead capacitor, so it differs from the loop by up to 7 degrees. Its gain error leaves out the vcm source's 200 Ohm, which accounts for about -0.05% of the transistors' figure. Its noise lies within 2 nV/rtHz of the .noise figure at every corner.

## Signal range

The signal range is the output span over which the incremental gain stays within 1% of nominal, from a DC sweep of sin (signal_range testbench, same run).

| Gain | tt | slow_cold | Input range at slow_cold |
|---|---|---|---|
| 1 | 0.138 V to 0.805 V | 0.112 V to 0.617 V | 0.112 V to 0.617 V |
| 2 | 0.079 V to 1.149 V | 0.056 V to 0.835 V | 0.228 V to 0.618 V |
| 4 | 0.097 V to 1.101 V | 0.069 V to 1.023 V | 0.317 V to 0.556 V |
| 16 | 0.143 V to 1.051 V | 0.105 V to 0.966 V | 0.381 V to 0.435 V |

At gains 2 to 16 the output stage sets the range. At gain 1 the pair's input follows out, and the pair's upper common-mode limit stops it near 0.8 V at tt and 0.62 V at slow_cold, so the 0.3 V headroom goal is missed at gain 1 (0.395 V at tt, 0.463 V at slow_cold).

## Calibration

A rising en powers the bias and starts the sequencer through a two-stage synchroniser. After 8 clocks of start-up, the search runs from the MSB down, 32 clocks a bit. For each bit the trial bit is set, the loop is closed at unity gain with inp on vcm for 8 clocks, then inn is moved to vcm for 24 clocks so that the amplifier integrates its residual offset, and the comparator is strobed in the last clock. The bit is kept when out ends above vcm. During the search the DAC carries half a step more on the first-stage output side, so the kept code is the nearest one. done rises at the 200th clock (2.0 ms at 100 kHz), sin is connected, and the selected tap closes. The trim is held while en stays high, and the gain pins act at once after done.

![calibration at tt](calibration_tt.png)

The record above is the calibration testbench at tt in the same run, plotted by doc/plot_calibration.py: the whole circuit on transistors, the logic co-simulated with Verilator through d_cosim, gain 16 with sin at vcm + 20 mV, then sin at vcm, then gains 1, 2, 4 and 8.

## Loop gain and noise

The loop gain is broken at the pair's inverting gate (Middlebrook's double injection), with the tap, the lead capacitor and the ADC load inside the loop (loop testbench at tt, same run, plotted by doc/plot_loop_noise.py).

![loop gain at every gain, tt](loop_gain_tt.png)

![input noise spectrum at every corner](noise_spectrum.png)

## Offset before and after trim

The offset record runs the model 1000 times a corner (`make offset-record`, outside CI). Each draw takes the nominal die's own pre-trim offset from the calibration testbench, adds a random offset with the sigma that the kit's threshold mismatch gives for the pair and the degenerated mirror at their areas, and gives each binary group of the trim DAC its own current error. The search then runs on the trim step and half step that the trim testbench measured at that corner. The red ticks are the 20 transistor seeds of the same run. The offset record's own tables hold every figure.

![offset before and after trim](offset_histogram.png)

| Figure | tt, model | tt, 20 seeds | slow_cold, model | slow_cold, 20 seeds |
|---|---|---|---|---|
| Pre-trim mean | 0.733 mV | 0.776 mV | 0.260 mV | 0.280 mV |
| Pre-trim sigma | 0.574 mV | 0.459 mV | 0.450 mV | 0.376 mV |
| Post-trim sigma | 0.126 mV | 0.126 mV | 0.123 mV | 0.149 mV |
| Post-trim largest magnitude | 0.279 mV | 0.216 mV | 0.289 mV | 0.228 mV |
| Outside 1 mV | 0 of 1000 | 0 of 20 | 0 of 1000 | 0 of 20 |

The model's pre-trim sigma is 20% to 25% above the 20 seeds. After trim the two agree, because the residual is set by the step and the rounding and not by the pre-trim spread.

## Overload recovery

After 5 ms at gain 16 with sin at vcm + 100 mV (out at the top rail), sin steps to vcm + 10 mV, and out returns to within 0.1% of its final signal in 22.0 us at tt and at most 29.7 us at every corner (overload testbench, trim held at mid code, same run). Each of the mirror's bypass capacitors (C3 and C4, 0.9 pF of cap_cmim at the kit's 1.5 fF/um2) sits across its degeneration resistor (326 squares of rhigh, 0.44 MOhm at tt), a time constant of 0.4 us from these netlist values. The testbench shows no slower memory of the overload: out enters the 0.1% band within 30 us of the step and stays in it for the remaining 3 ms of the run.

## Acquisition

The sampling testbench discharges the ADC's 2 pF hold capacitor between samples and closes the switch onto out. The acquisition time runs from the switch closing until the hold voltage stays within 0.5 LSB of 12 bits (vdd/8192) of its final value (same run).

| Corner | Gain 1 | Gain 16 |
|---|---|---|
| tt | 2.00 us | 16.5 us |
| slow_cold | 2.48 us | 22.2 us |
| slow_hot | 2.38 us | 21.6 us |
| fast_hot | 1.63 us | 13.4 us |
| fast_hot_slow_passives | 1.93 us | 21.1 us |

At gain 1 the time is mostly slewing, because charge sharing pulls out to about 0.06 V and the second stage's 3 uA source then charges the hold capacitor at about 1.25 V/us. At gain 16 slewing ends about 28 mV short of the final value, and the rest settles as one closed-loop pole of 2.6 us (3.3 us at slow_cold) that the lead capacitor sets. At every corner the hold capacitor is acquired within 22.2 us at gain 16 and 2.5 us at gain 1, so a switch closed for 25 us, half a period at 20 kSa/s, serves every gain.

## Power-down

With en low the bias is off, every tap is open, sin stays on the pair's gate, and the registers hold their reset state.

| Pin | With en low |
|---|---|
| vdd | 1.000 uA to 1.132 uA in all, of which 1 uA is the current driven into ibias |
| ibias | still sinks the 1 uA from its source; turn the source off to save it |
| vcm | no DC current once out has settled, because the replica's divider is cut and out is pulled toward vcm through the ladder |
| sin | on the pair's gate through the input switch, gate leakage only |
| out | drifts toward vcm through the 7.7 MOhm ladder (about 0.26 V 19 us after a supply ramp at tt) |
| clk, gain2 to gain0 | ignored; clk edges while en is low hold the reset state |
| done | low |

The supply current comes from the startup testbench, which ramps vdd with en low and reads i(vdd) just before en rises (same run, five corners). The calibration testbench, which starts from ngspice's operating point with the supply already up, reads 10.1 uA with en low at slow_hot until en rises, because that operating point converges only through ngspice's transient fallback and leaves a node unsettled, so it is not used here.

## Logic

schwa_cal is synthesisable SystemVerilog (rtl/schwa_cal.sv) with 20 flip-flops, every one cleared while en is low.

| Register | Bits | Function |
|---|---|---|
| enable_sync | 2 | release of en, synchronised to clk |
| phase | 5 | clock within the start-up or the bit |
| bit_count | 3 | bits decided, MSB first |
| searching, open_loop, strobe, done | 1 each | sequencer state and outputs |
| trim | 6 | trim code, held after done |

A self-checking testbench under Verilator runs 274 searches against a behavioural amplifier and comparator: offsets across and beyond the trim range, done at clock 200, the tap for every gain code, no tap change from the gain pins before done, en dropped in mid-search, clk stopped, and starts from random and overwritten register states (0 failures in the run above). A reset test in Icarus starts every register unknown, holds en low for one clock, and counts unknown output bits (0). The kit's stock OpenROAD flow (flow/run.sh) places and routes schwa_cal in 153 cells on a 140 um square die, with 0 router, antenna and KLayout DRC violations (the kit's density rules are left to the chip's fill), and a worst slack of 0.294 ns at the slow corner and 0.124 ns at the fast corner with 5% derates, both on hold in the synchroniser. Setup slack is about 3 us at a 10 us clock.

## Layout

The core is drawn by layout/schwa_core.tcl in Magic with the kit's device generators, about 130,000 um2. The pair is common-centroid with dummies, the mirror and its degeneration are interleaved, and the trim units sit in two facing columns around a bus channel with every group's centroid on the axis. DRC is clean and LVS matches in the core's own configuration (same run).

![schwa_core layout](schwa_core_layout.png)
