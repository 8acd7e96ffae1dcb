# Design failures

Each note gives what failed, why, and what we changed. They are in the order we met them while building the first cut.

## Bias legs 14% high without cascodes

The 0.1 uA NMOS legs of schwa_bias carried 0.1145 uA. Their drains sat near 0.7 V while the input diode sat at 0.25 V, and these NMOS devices have a strong drain-voltage dependence in weak inversion. We added a self-biased cascode (an rhigh 0.5/50 drop from the ibias pin and 1/2 cascodes on every leg). The legs now carry 0.1006 uA.

## Plain mirror load short of 70 dB

A plain NMOS mirror load with the common-source second stage gave 63 dB to 68 dB of loop gain at gain 1 at tt, for second-stage lengths of 2 um to 8 um. The kit's NMOS shows gds/Id near 0.6 /V below 0.3 V of drain voltage, and longer devices barely help. We cascoded the mirror (4/1 cascodes on an internal bias near 0.33 V), which gave 74 dB at tt. At fast_hot it gave only 61 dB (see below).

## Phase margin 53 degrees with Rz at 1/gm2

With the nulling resistor at 1/gm2, the extra capacitance on the first-stage output and the mirror nodes left 53 degrees at gain 1. Raising Rz to about 2/gm2 moved the zero into the left half plane and gave 58 degrees, and 63 degrees after the pair was resized.

## gm2/gm1 of 10 with the first pair

The first pair ran at gm/Id 27.7, and the second stage could not follow, because its gate (the first-stage output) must sit above the cascoded mirror's two drain voltages, which caps M5 near gm/Id 19. gm2/gm1 came out at 10.2 against the 12 we budget. We shrank the pair to gm/Id 24 and widened M5 to 13/4, for a ratio of 12.1.

## Sequencer started in an unknown state in co-simulation

Verilator sees no falling edge of en when en is already low at time zero, so the registers kept their initial values instead of the reset state (the first version reset its bit index to 5, the co-simulation began at 0). Every register now resets to zero, the library is built with `--x-initial 0`, and follow and tap[0] are gated by en, so the follower configuration holds from the rising en.

## StrongARM held at its balanced point by the integrator

With a minimum-length latch and a 2 um tail, the comparator sat balanced for the whole strobe, drawing about 40 uA, unless the time step was 100 ps or less. Gear integration at a step much longer than the regeneration time damps the growing latch mode. We slowed the comparator on purpose (4 um latch devices, a starved 0.3/4 tail), so it regenerates in about 10 ns and decides correctly at a 100 ns step.

## Comparator kickback read as offset

With the fast sizing, kickback onto out, which sees 1 kOhm and the ADC load against 200 Ohm on vcm, read as more than 10 mV of comparator offset. The smaller input pair and the starved tail removed it. The comparator testbench now puts 2 pF on its input, as the ADC load does.

## SR latch balanced at the operating point

With both latch inputs in the hold state, the operating point came out balanced, drawing 15 uA at tt until the first strobe. Unequal halves fixed tt and fast_hot but not slow_cold, so the calibration testbench starts the latch reset with a `.nodeset`.

## Timestep too small when the loop closes

Two of twenty mismatch seeds at tt stopped with "timestep too small" at the clock edge where a bit is decided and the loop closes again after the open-loop phase. The calibration testbench now runs with reltol 1e-4, which carried both seeds through (60 s of analysis each, against 35 s at the default).

## A fixed half unit does not round

The plan's fixed half unit on one side of the DAC shifts the code that the search finds, but the output keeps the same shift after calibration, so the residual is still truncated to one step on one side. The extra unit now sinks from the first-stage output side only while follow is high, from enable to done. The comparator sees the DAC half a step low during the search, the kept code is the nearest one, and the residual after done is within half a step.

## Trim reference diode out of saturation when hot

At 1 nA the unit's gate voltage is only 0.05 V to 0.1 V at 85 C, below 4 Ut, so a plain diode reference would carry up to 20% less than the saturated units it sets. The reference is now 35 saturated units and 8 diode units, with a level-shift device that lifts the shared drain one gate drop above the gate.

## Switch gate leakage into the trim groups

With 0.5/0.5 steering switches, gate leakage at fast_hot (about 0.3 nA for each switch that is on) fed the group nodes, and the LSB group gave half a step. Minimum-area switches (0.15/0.13) removed it.

## Trim testbench stopped off the true code

A DC sweep at the default tolerance stopped up to one step from the true value, and reltol 1e-5 made some codes fail to converge, after which ngspice fell back to a transient operating point that left the reference unsettled (16 to 21 steps of error). The testbench now solves each code as its own operating point at reltol 1e-4 with itl1 1000.

## Divider foot switch

The replica's divider has a foot switch that opens when en is low. At 10/0.5 it leaked 4 nA from vcm while off, and at 1/1 it added 120 kOhm to the divider. It is 4/1.

## Mirror cascode in triode at fast_hot

The first-stage output sits at the second stage's gate voltage, which fell to 0.155 V at 85 C while the cascode bias only fell to 0.26 V. The mirror cascode kept 21 mV and worked as a switch, and the loop gain at gain 1 was 61 dB against 70, with a gain error of -1.44% at gain 16. A shorter single second-stage device bought headroom but halved its own gain, and lowering the cascode bias made things worse. The second stage is now a self-cascode, a 3/0.5 device under a 13/2 device with both gates on the first-stage output. The short lower device raises the gate voltage to 0.227 V at fast_hot, and the upper device multiplies the stage's output resistance, so the loop gain is 81 dB at fast_hot and the gain error -0.20%.

## Time step too small with 1 pF bypass capacitors

With 1 pF cap_cmim across each mirror degeneration resistor, the calibration testbench at tt stopped 20 us into the run with "timestep too small" on an internal node of a trim DAC divider resistor. With 0.9 pF it runs through, and the first-stage pole is still above crossover. We note it as numerical fragility rather than a circuit fault.

## Gain-2 margin after the pair was widened

The pair widened for 1/f noise (2 fingers of 8.4/5.25 a side) puts about 0.3 pF of gate capacitance on inn. At gain 2 it meets the 1.75 MOhm tap resistance, and with the planned 0.1 pF lead capacitor the phase margin at fast_hot fell to 57 degrees, 2 degrees above the limit. The ladder's lead capacitor is now 0.2 pF (11.55 um square), which gives 71.5 degrees there and 82.6 degrees at tt.

## Mirror drain squeezed when MOS and passives part

At ff, 1.32 V, 85 C with slow passives, the mirror output device sat at 37 mV of drain voltage. Its 1.4 MOhm rhigh degeneration dropped 0.23 V, following the resistor corner, while the second stage's gate level (ld2) fell to 0.25 V with the fast MOS. The loop gain at gain 1 was 60.4 dB, the GBW 0.63 MHz and the gain error -1.26%. The degeneration is now 300 squares (0.5 MOhm, 75 mV at tt), so the mirror output keeps about 0.15 V at that corner, and the loop gain there is 78.5 dB on the schematic. The mirror's noise is degenerated less, and input noise at gain 16 rose by about 4 nV/rtHz at tt.

## GBW under 1 MHz at slow and hot

At ss, 1.08 V, 85 C with slow passives the GBW was 0.89 MHz, because the pair's weak-inversion gm falls as 1/T at a fixed tail current while the slow MIM raises Cc. Cc is now 17.5 um square (0.46 pF), which gives 1.22 MHz there on the schematic. The tail current was kept, because the trim step is the replica's current over gm1 and would have moved with it.

## Nulling resistor against two corners

With Cc cut to 0.46 pF, the rhigh nulling resistor could not serve both ends. At 84 squares the margin at fast_hot was 56.7 degrees, and at 120 squares the zero fell below crossover at slow_cold (36.6 degrees), because rhigh moves twofold between those corners. Rz is now 640 squares of rppd (167 kOhm), which moves about 10% over corners, in four series bars of 80 um. The margin at gain 1 is 69.5 degrees or more at every corner on the schematic.

## Mirror pole after drawing

The first drawn core lost 9 to 10 degrees of margin against the schematic, 54.4 degrees at fast_hot. The mirror pole sat near the crossover, with the trim groups' wiring hanging on ld1 and ld2 through the on switches. The mirror devices are now 3/3 in place of 1.5/6 (same gate area, gm up by about half), and the upper second-stage device is 9.75/1.5 in place of 13/2, which takes a third of the gate capacitance off ld2 and moves the pole of Rz with that node away from crossover. Loop gain fell by about 3 dB, to 75.3 dB at fast_hot.

## Trim step spread over corners

With the mended op-amp, the trim step ran from 0.405 mV at slow_cold to 0.482 mV at fast_hot with slow passives, and one slow_cold seed of 20 gave a span of 11.91 mV. The replica pair ran at 3.5 times the op-amp pair's current density, so its gm over current did not follow gm1 over temperature. The replica is now 12/7 (the op-amp pair's density), and 41 units sit at the reference's drain level, which gives 0.413 mV to 0.477 mV. Halving the replica's drive was tried first and made things worse, because the subtracting mirror's drain-voltage error grows with the side current against the difference.

## Enable edge stalled the transient solver

In a 20-seed draw at tt other than the project's, two calibration runs stopped with "timestep too small" at 20.0055 us, right after rhigh "vmax" warnings. That is the instant when the kit buffer in front of schwa_bias switches. Its output swings in 0.24 ns (10% to 90%), because its only load was four minimum-size gates, and the bias's power-down switches let go of pbias, pcas and ibias on that edge. The rhigh warning means a Newton iterate ran past 1e10 V on one of the weakly held rhigh strings (the trim DAC divider, the mirror degeneration, the bias input resistor).

We ran the committed circuit (commit 6ea7f5c) to 20.2 us at tt over 100 mismatch seeds (90001 to 90100). One seed stopped at the same instant, and six more, as well as the nominal die, cut the step to 2 fs to 4 fs there. schwa_bias now makes its own slow enable from two 0.15/4 inverters, which release the switches over about 4 ns (en_b) and 8 ns (en_slow) at tt. On the same 100 seeds no run stopped, no step fell below 0.9 ps and no rhigh warning appeared.

Note that the long inverters' own gate-drain capacitance lifts en_b to about 1.6 V and pulls en_slow to about -0.2 V for a few nanoseconds at the edge. Both nodes drive only gates. Note also that the mended op-amp and trim DAC (commit b0e47e5) did not stall in 100 seeds with either bias, so on the present core the change is margin against this failure rather than a measured cure.

## Latch nodeset on a missing node

The calibration testbench set `.nodeset` on xdut.xcomp.q and xdut.xcomp.qb. The comparator's q port is the net dec one level up, so ngspice ignored the first half with a warning, and only qb was ever set. We removed the nodeset.

Without it the operating point leaves the SR latch balanced (dec near 0.55 V) at tt and slow_cold and in 24 of the 40 mismatch seeds there, until the first strobe sets it. Nothing reads dec before that strobe, so the search is not affected. Every corner and all 40 seeds still calibrate, with the offset between -0.20 mV and 0.25 mV, and the startup testbench, which ramps the supply from zero, calibrates without it at every corner.

## Offset record centred on zero

The first cut of the model's offset record drew the pre-trim offset around zero, while the 20 transistor seeds at tt centred on 0.78 mV, so the two pre-trim histograms did not overlap. The nominal die has an offset of its own (0.72 mV at tt, 0.26 mV at slow_cold in the calibration testbench), from the mirror's degeneration and the trim DAC's mid-code balance. Each draw now starts from the nominal die's pre-trim offset at the corner and adds the mismatch draw to it.

## Noise stretch missed at slow_hot

Input noise at gain 16 is 167.6 nV/rtHz at slow_hot against the 150 nV/rtHz stretch goal. The model splits it into the pair (116 nV, 109 of it thermal), the ladder's tap resistance (99 nV), the degenerated mirror (55 nV) and the trim DAC's units (33 nV). We made three attempts on copies of the tree at commit e69d0fd, with the schematic edited and each testbench run on the schematic (`signoff sim signoff/schwa.toml noise --corner slow_hot --schematic`, and the same for model, loop and ladder).

| Attempt | Noise, slow_hot | Noise, fast_hot | gm2/gm1 | Trim step, slow_hot | PM gain 1, fast_hot (schematic) | Ladder, fast_hot |
|---|---|---|---|---|---|---|
| As built | 167.6 | 156.0 | 11.72 | 0.454 mV | 69.5 deg | 5.03 MOhm |
| 1. Ladder segments 121 um instead of 148 um | 162.3 | 152.5 | 11.72 | 0.454 mV | 69.5 deg | 4.11 MOhm |
| 2. As 1, tail 1.5 times (6 sources), pair 12.6/5.25, degeneration 100 um | 142.9 | 131.3 | 7.83 | 0.303 mV | 57.5 deg | 4.11 MOhm |
| 3. As 2, second stage 1.5 times (45 loads, M5B 14.6/1.5, M5 3/0.5) | 142.9 | 131.4 | 11.81 | 0.303 mV | 62.6 deg | 4.11 MOhm |

The ladder cannot go below the specification's 4 MOhm at fast_hot, so it gives 5 nV/rtHz at most. The pair's thermal noise falls only as its gm rises, and in weak inversion that takes tail current. Attempt 2 meets the noise goal but breaks gm2/gm1 (at least 10). Attempt 3 restores it with 1.5 times the second-stage current, but adds about 1.7 uA of supply current (0.19 uA of tail, 1.54 uA of second stage), which comes to about 7.8 uW at tt when scaled from the calibration testbench's 5.71 uW. That misses the 6 uW power stretch. Its trim step of 0.303 mV at slow_hot would also fall below 0.3 mV at slow_cold unless the DAC's unit current grew with gm1, which adds DAC noise and current. The extracted core loses about 7 degrees of margin at gain 1 against the schematic, so attempt 3 would sit near the 55-degree limit after extraction.

The two stretch goals, noise and power, cannot both be met with this architecture and the 4 MOhm ladder. We kept the design as built, which meets the power stretch and every binding row with margin. The noise row stays on the pending list with its best figure.

## Bias input cascodes in triode when MOS and passives part

At ff, 1.32 V, 85 C with slow passives, the input cascodes of schwa_bias (MNC0) sat at 21 mV of drain voltage, 4.0 kT/q below the PSP model's saturation voltage (vdss), and the NMOS legs ran 2.4% high. The cascode gates were lifted by an rhigh drop (R1) from ibias to mirror_gate, and mirror_gate was also the cascode drain. The drop follows the resistor corner and falls at 85 C, while the gate voltages fall with the fast MOS. No resistor could have cured it, because a unit and its cascode then share the unit's own gate voltage (0.18 V at ff and 85 C) against vdss of 0.15 V and 0.13 V.

We made three changes:

- The input is nine cascoded 1/10 units and a diode unit (MD), fed from ibias through a 1/80 level-shift diode (MF), so the cascode drain sits a strong-inversion gate drop above mirror_gate.
- The cascode gates come from a 0.15/38 strong-inversion diode (MB) fed with 0.05 uA from pcas, which holds the mirror drains at 0.23 V to 0.32 V almost free of the threshold. MN2 lost its cascode, because pcas is only 0.45 V at 1.08 V. It runs 4% to 14% high, which moves pcas by up to 6 mV.
- The PMOS reference MP1 is a plain diode. As a cascoded copy with its gate on the cascode's drain, MP1 and MP1C shared one gate drop of about 0.4 V, so at most 1.1 kT/q was left for either at 1.32 V and MP1 sat 0.3 to 0.8 kT/q above vdss at every corner. The diode copy keeps the core's legs within 3% of ibias/10.

The bias draws 0.05 uA more, and the ibias pin now sits at 0.55 V to 0.79 V instead of 0.29 V to 0.56 V. The bias testbench (bench/bias.sp) holds the bias alone with one of each of the core's legs on pbias and pcas, their drains held at the core's levels. The figures below are from `signoff sim signoff/schwa.toml bias --corner C`. The figures before are from the same deck run by ngspice on the netlist of commit ff11eff, because the deck names the new devices.

| Corner | Smallest margin, before (kT/q) | After (kT/q) | MN1 before | MN1 after | Core's unit sources after (kT/q) |
|---|---|---|---|---|---|
| tt | -1.19 | 5.06 | +0.60% | +0.08% | 0.65 |
| slow_cold | 0.92 | 6.13 | +0.26% | -0.65% | 0.60 |
| slow_hot | -1.97 | 4.25 | +0.61% | +0.10% | 0.35 |
| fast_hot | -2.70 | 4.18 | +2.41% | +0.64% | 0.49 |
| fast_hot_slow_passives | -3.96 | 4.18 | +2.42% | +0.64% | 0.49 |

The smallest margin covers MNC0, MN0, MNC1, MN1 and MP1 (and MNC2, MN2 and MP1C before). Over 20 mismatch seeds at fast_hot the smallest NMOS margin was 3.95 kT/q (MN0), on the cascoded reference. The last column is the core's tail unit, trim replica and their cascodes (MT, MTC, MRT, MRTC). They sit near vdss because pcas leaves the tail pair's common-mode room to the cascode, and they are printed apart (legs_margin_ut) because the op-amp's headroom sets them, not the bias.

The loop (gains 1 and 2), gain, trim, noise and signal_range (gain 1) testbenches were run at the five corners before and after the cascode change with the cascoded reference. GBW fell by up to 1.5% (1.219 MHz to 1.201 MHz at gain 1 at fast_hot_slow_passives), phase margin moved by 0.23 degrees at most and input noise rose by up to 0.9 nV/rtHz. With the diode reference, the trim testbench at slow_cold gives a span of 12.93 mV (12.54 mV at the worst of 20 seeds) and a step of 0.411 mV.

## Gain-1 margin near mid-supply when cold

At gain 1 with out at 0.55 V, inside the slow_cold signal range, the phase margin was 62.7 degrees at slow_cold and 51.6 degrees at ss, 1.08 V, -40 C with fast passives. At that corner a 0.5/0.13 transmission gate reaches about 500 kOhm near 0.55 V, because both of its devices sit near threshold with their body effect. The gain-1 tap was the first suspect, but an 8 um tap alone moved the margin at slow_cold by less than one degree. The sin switch, 0.5/0.13 a side on inp, cost most of it.

The sin switch is now 4/0.13 a side (63 kOhm at worst) and every tap 2/0.13 a side (125 kOhm at worst). A wider gain-1 tap buys little margin near mid-supply and takes about 1.2 dB off the gain margin with the ADC switch open at slow_cold, and each tap's width adds capacitance on inn. The calibration and follow switches stay 0.5/0.13, because both conduct only at vcm. The wider switches also lower the input noise at gain 16 a little (139.4 nV/rtHz at tt and 163.4 at slow_hot, against 139.9 and 164.8).

| Gain 1, out at 0.55 V | Before | After |
|---|---|---|
| slow_cold | 62.7 deg | 70.4 deg |
| ss, 1.08 V, -40 C, fast passives | 51.6 deg | 61.0 deg |

The figures after come from `signoff sim signoff/schwa_crossings.toml loop --corner slow_cold,slow_cold_fast_passives --at gain=1 --at level=0.55`. The figures before come from the same deck run by ngspice on the circuit of commit df189ca. The loop testbench now takes the output's operating point as the parameter level, and the own rows phase_margin_range and phase_margin_range_gain2 hold the margin at 0.15 V, 0.4 V and 0.6 V at gain 1 and at 0.15 V and 0.8 V at gain 2.

## Gain margin with the ADC switch open

With the ADC's sampling switch open, as between samples, out carries only the switch's own capacitance, so the output pole moves far above crossover. Rz was 640 squares of rppd, far above 1/gm2, so its zero lay below crossover and the loop gain above it flattened near gm1 Rz, close to 0 dB. The phase crossed -180 degrees near 11 MHz while the loop gain was only a few dB down. At gain 1 the gain margin was 4.8 dB at slow_cold and 6.5 dB at tt, and 4.1 dB at ff, 1.32 V, -40 C.

Rz is now 320 squares (two 0.5/80 bars, 82 kOhm at tt) and Cc is 18.5 um square (0.52 pF). The zero now sits above crossover, so the loop gain falls through it. An Rz near 2/gm2 to 3/gm2 would flatten the loop gain lower still, but it costs too much phase margin with the switch closed. We swept the rppd length on copies of the loop testbench's deck with the extracted core's Rz and Cc edited in place, and with Cc at 0.46 pF the closed-switch margin at fast_hot fell as the gain margin rose:

| Rz (squares) | PM at gain 1, fast_hot, switch closed | GM at gain 1, slow_cold, switch open |
|---|---|---|
| 120 | 46.6 deg | 16.8 dB |
| 320 | 53.2 deg | 12.4 dB |
| 400 | 55.7 deg | 10.0 dB |
| 640 | 62.3 deg | 4.8 dB |

Cc was then raised as far as the GBW at slow_hot allows, which bought about 4 degrees at fast_hot. Both margins are now thin at their worst corner (10.8 dB and 57.3 degrees), because gm1 Rz is largest at slow_cold and the output pole lowest against crossover at fast_hot, while rppd barely moves between them.

| Gain 1 | Gain margin, switch open, before | after | Phase margin, switch closed, before | after | GBW after |
|---|---|---|---|---|---|
| tt | 6.5 dB | 13.9 dB | 67.8 deg | 62.3 deg | 1.408 MHz |
| slow_cold | 4.8 dB | 10.8 dB | 67.2 deg | 67.9 deg | 1.582 MHz |
| slow_hot | 8.7 dB | 15.9 dB | 70.5 deg | 64.8 deg | 1.076 MHz |
| fast_hot | 10.4 dB | 17.8 dB | 62.3 deg | 57.3 deg | 1.328 MHz |
| fast_hot_slow_passives | 7.8 dB | 15.7 dB | 71.4 deg | 64.5 deg | 1.087 MHz |

The figures after come from `signoff sim signoff/schwa.toml loop --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives`, and the figures before from the same deck on the circuit of commit df189ca. The loop testbench prints gain_margin_db, and the ADC load takes the switch state as the subcircuit parameter closed. The own rows gain_margin (gains 1, 2 and 16, both switch states) and phase_margin_adc_open (gains 1, 2 and 16, switch open) hold them. At ff, 1.32 V, -40 C the gain margin with the switch open is now 11.4 dB (schwa_crossings configuration). The drawn core still ends SIGNOFF PASS, with core_gbw at 1.081 MHz at slow_hot.

## Acquisition at gain 16 after the ladder was rebuilt

The ladder rebuilt for matching has about 1.8 pF of substrate capacitance along its 6.96 MOhm, and with its 0.5 pF lead capacitor the acquisition of the discharged hold capacitor at gain 16 took 29.7 us at slow_cold, against 22.2 us before. Charge sharing pulls out down by about 0.5 V, and the lead capacitor carries most of that step onto inn, far more than the ladder's 1/16. While the second stage slews back, current flows through the tap into inn. Once the fast loop has settled, out sits about 70 mV low and recovers as one slow mode whose time constant is close to 16 times the tap resistance times the lead capacitance (about 4 us at slow_cold, where rhigh is highest). A second, smaller mode of the ladder's distributed capacitance overshoots the band and sets the last crossing.

The lead capacitor is now 17.25 um square (0.45 pF), the best of the sizes we tried with the new Rz, Cc and switches (sampling testbench at slow_cold, gain 16):

| Lead capacitor | 17.0 um | 17.25 um | 17.5 um | 18.25 um | 19.25 um |
|---|---|---|---|---|---|
| Acquisition | 32.2 us | 26.6 us | 27.3 us | 29.1 us | 31.0 us |

A 200 kOhm resistor in series with the lead capacitor gave 26.2 us and was not kept. The 2 um taps gained about 1.3 us over 0.5 um taps. No size of the loop's parts reached 22.2 us, because the slow mode rests on the ladder's resistance and its substrate capacitance. The own stretch row acquisition stays on the pending list at slow_cold.

| Acquisition at gain 16 | tt | slow_cold | slow_hot | fast_hot | fast_hot_slow_passives |
|---|---|---|---|---|---|
| Before | 20.4 us | 29.7 us | 24.4 us | 14.5 us | 24.0 us |
| After | 19.4 us | 26.6 us | 23.7 us | 14.3 us | 23.7 us |

The figures after come from `signoff sim signoff/schwa.toml sampling --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives`, which also gives 1.7 us to 2.4 us at gain 1. The figures before come from the same deck on the circuit of commit df189ca, and the lead-capacitor sweep from copies of the deck with the size edited in place.

With the ladder drawn, its extraction adds the wiring of the joints and taps that cross the strip array, and the same lead capacitor (17.25 um) gave 35.0 us at slow_cold in the CI run on commit 882dd20. We swept the lead capacitor again on the extracted ladder (sampling testbench at slow_cold and gain 16, one clone of the tree for each size, with the schematic and the layout table changed together):

| Lead capacitor | 16.5 um | 17.25 um | 17.5 um | 17.75 um | 17.9 um | 18.05 um | 18.25 um | 19.0 um |
|---|---|---|---|---|---|---|---|---|
| Acquisition, extracted | 35.3 us | 35.0 us | 33.8 us | 28.2 us | 28.6 us | 28.9 us | 29.4 us | 31.2 us |

The lead capacitor is now 17.75 um square (0.48 pF). At that size the same testbench gives 20.3 us at tt, 24.9 us at slow_hot and 25.0 us at fast_hot_slow_passives, and the loop testbench gives at least 74.3 degrees at gains 2 and 16 at tt, slow_cold and fast_hot.

## ibias pin too close to vdd for a microcontroller's source

A microcontroller's bias output is an untrimmed cascoded PMOS source, within 10% of 1 uA, and it needs the ibias pin at least 0.4 V below vdd. The 1/80 NMOS level shift (MF) held the pin one strong-inversion gate drop above mirror_gate, at 0.673 V at tt, 0.791 V at slow_cold, 0.697 V at slow_hot and 0.554 V at fast_hot, so only 0.29 V was left at slow_cold and 0.38 V at slow_hot. Both terms of that stack are gate drops, and their spread over corners added up to 0.24 V.

No size of MF could have cured it. The input cascodes need the pin about 8 kT/q plus their 4 kT/q margin above the mirror drains, which puts its floor at 0.534 V at fast_hot and 0.574 V at slow_hot, while the ceiling is 0.68 V at both 1.08 V corners. A gate drop stacked on mirror_gate would have to be at least 0.35 V at fast_hot and at most 0.35 V at slow_cold, and every gate drop is larger at ss and cold.

MF is now a 1/16 PMOS with its gate on vss, its source on the pin and its drain into the diode MD. The pin sits one PMOS source-gate drop above vss, and the feedback through MD and the input units is as before. Its nwell is on vdd, so its back bias is largest at ff and 1.32 V, which lifts the pin most where the floor is highest and narrows the spread to 0.11 V. The pin now sits at 0.55 V to 0.66 V.

With the new level shift, hand runs of the old bias testbench at ibias 0.9 uA and 1.1 uA gave 3.90 kT/q for MN0 at fast_hot and 0.9 uA, and 3.63 kT/q for MNC1 at slow_hot and 1.1 uA. The strong-inversion MB moves the mirror drains with the current and the process, in the direction that hurts each end. We made these changes:

- The mirror units (MD, MN0, MN1, MN2) are 4/10 instead of 1/10. Their vdss is lower at 85 C, which gives MN0 and MN1 about 0.5 kT/q.
- The cascodes are 1 um long (MNC0 nine 2.22/1 fingers, MNC1 2/1), which lowers their vdss under pbias. MNC0 is 11% wider than MNC1 so that the two mirror drains agree at fast_hot, where MNC1 sees twice the drain voltage of MNC0.
- MB is 0.15/39, MP3 0.53/30 and MP2 0.56/15, which keep pcas within 2 mV of its old level at tt and balance the margins of MN0 at fast_hot against MNC1 at slow_hot.

The bias testbench now loads the bias with the extracted core as a follower at mid code, and feeds ibias from a cascoded PMOS source (bench/ibias_source.inc). Every figure below is from `signoff sim signoff/schwa.toml bias --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives --at ibias=0.9e-6,1e-6,1.1e-6` on commit 73923e9. The figures before are from the old bias testbench on commit b81fb5d, with its replica legs, at 1 uA.

| Corner | Pin before | Pin after, 0.9 / 1.0 / 1.1 uA | vdd less pin, worst | Smallest margin, 0.9 / 1.0 / 1.1 uA (kT/q) | MN1 against ibias/10 |
|---|---|---|---|---|---|
| tt | 0.673 V | 0.604 / 0.613 / 0.622 V | 0.578 V | 4.84 / 5.16 / 5.46 | +0.35% |
| slow_cold | 0.791 V | 0.644 / 0.652 / 0.660 V | 0.420 V | 5.29 / 5.64 / 5.98 | -0.72% |
| slow_hot | 0.697 V | 0.615 / 0.625 / 0.635 V | 0.445 V | 4.92 / 5.00 / 4.39 | +0.39% |
| fast_hot | 0.554 V | 0.550 / 0.561 / 0.571 V | 0.749 V | 4.33 / 4.66 / 4.96 | +1.48% |
| fast_hot_slow_passives | 0.554 V | 0.550 / 0.561 / 0.571 V | 0.749 V | 4.33 / 4.66 / 4.96 | +1.48% |

The smallest margin now covers MF as well as MNC0, MN0, MNC1, MN1 and MP1. MN1 runs 1.5% high at fast_hot against 0.64% before, because the wider units lean more on their drain voltage there. MP1, which sets pbias for the core's legs, stays within 0.9% of ibias/10 at every corner and current. MN2 runs 7% to 23% high and moves only pcas. The extracted core renumbers its devices, so the testbench no longer prints the core's leg currents and margins. It prints the drain-source voltages of the tail unit, the tail cascode and the replica's tail unit, read by node. The own rows ibias_headroom and bias_cascode_margin_ibias hold the headroom and margins at the ends of the current range.

The trim step is a ratio of the replica's and the pair's currents, so it holds over the current range. `signoff sim signoff/schwa.toml trim --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives --at ibias=0.9e-6,1.1e-6 --samples 0` on commit 73923e9 gives a step of 0.404 mV (slow_cold, 0.9 uA) to 0.477 mV (fast_hot_slow_passives, 1.1 uA) and a span of at least 12.70 mV (slow_cold, 0.9 uA), which the own rows trim_step_ibias and trim_span_ibias hold. The calibration testbench at tt (`signoff sim signoff/schwa.toml calibration --corner tt --samples 0 -j 1`, same commit) settles on code 33 with 0.095 mV of offset, is ready at 2.020 ms and draws 5.69 uW to 5.71 uW over the five gains, the pin's 1 uA included and the source's own reference legs left out. The other testbenches, the mismatch seeds and the loop rows at 0.9 uA and 1.1 uA were not run with the new bias.

## Offset drift after trim from the mirror's drain levels

With the trim code held at the one kept at 27 C (code 33 on the nominal die), the offset moved from 0.086 mV at 27 C to -0.245 mV at -40 C and 0.578 mV at 85 C, a drift of 0.49 mV, and 0.60 mV on the worst of 20 mismatch seeds at tt. The untrimmed offset at mid code grew faster than absolute temperature. The operating point at code 33 shows where it comes from. It was taken on the schematic of commit b81fb5d with the trim testbench's deck, its bit sources held at code 33 and an `op` at each temperature, tt models throughout:

| Node or device | -40 C | 27 C | 85 C |
|---|---|---|---|
| ld1 | 328 mV | 269 mV | 213 mV |
| ld2 (second stage's gate) | 375 mV | 337 mV | 301 mV |
| ld2 - ld1 | 47.6 mV | 68.4 mV | 88.6 mV |
| Drop across R3 | 80.7 mV | 72.3 mV | 64.5 mV |
| M3 gate-source voltage | 247 mV | 197 mV | 148 mV |
| M4 output conductance | 125 nA/V | 125 nA/V | 124 nA/V |
| DAC current into ld1, ld2 | 39.5 nA, 36.4 nA | 33.7 nA, 31.1 nA | 30.1 nA, 28.0 nA |
| gm1 | 5.87 uS | 4.77 uS | 4.09 uS |

M4's drain sits at ld2 and M3's at ld1, and this kit's NMOS has gds/Id near 0.8 /V there. The error current gds4 (ld2 - ld1) / (1 + gm4 R4) is 3.2 nA at 27 C, or 0.66 mV at the input, which is most of the nominal die's untrimmed offset. ld2 is the gate level of the self-cascode second stage, which runs at about eight times the mirror's current density, so the gap between the two gate levels grows as n Ut ln 8. The rhigh drop under M3 falls with temperature, and gm1 and the degeneration's loop gain fall as well, so the error grows faster than absolute temperature. The DAC is not the source: its three-unit difference at code 33 gives the same input step at each temperature, because the unit follows the replica.

M3 and M4 are now 0.8/2.5 instead of 3/3, near the second stage's current density, so ld1 sits at ld2's level: ld2 - ld1 is -1.4 mV, 10.7 mV and 22.9 mV at -40 C, 27 C and 85 C, and M4 keeps 0.17 V of drain voltage at fast_hot_slow_passives. The first attempt kept the gate area (1.2/7.5), which brought ld2 - ld1 within 5 mV at every temperature, but gm3 fell from 4.08 uS to 2.80 uS against an unchanged gate capacitance, and the mirror pole took 4.2 degrees from the gain-1 phase margin at fast_hot (56.4 to 52.2 degrees). The smaller gate gives back what the lower gm3 costs. We compared sizes with the same operating-point deck and with the loop testbench's deck at fast_hot, gain 1, from `signoff sim signoff/schwa.toml loop --corner fast_hot --at gain=1` on commit b81fb5d, with the two devices resized by hand in the extracted core's netlist:

| M3, M4 | Gate area | ld2 - ld1 at 27 C | Offset change at code 33, to -40 C and to 85 C | Phase margin, gain 1, fast_hot |
|---|---|---|---|---|
| 3/3 (before) | 9 um2 | 68.4 mV | -0.331 mV, +0.492 mV | 56.4 deg |
| 1.2/7.5 | 9 um2 | -0.1 mV | +0.005 mV, +0.020 mV | 52.2 deg |
| 0.6/3.75 | 2.25 um2 | -12.7 mV | +0.020 mV, +0.006 mV | 55.1 deg |
| 0.65/2.6 | 1.69 um2 | 1.0 mV | -0.041 mV, +0.095 mV | 56.2 deg |
| 0.8/2.5 (kept) | 2 um2 | 10.7 mV | -0.084 mV, +0.154 mV | 56.5 deg |

The denser devices cancel the drift better but cost up to a degree of margin at fast_hot, where gain 1 has least. The smaller gate area raises the mirror's share of the untrimmed offset: the mid-code offset over the 20 seeds at tt has a sigma of 1.06 mV instead of 0.44 mV, still far inside the 12.7 mV span, and the drift now spreads more from seed to seed.

The trim testbench now finds the code that the search keeps (trial bits kept while the offset with the half step on stays above zero), holds it, and reads the offset again at -40 C, 27 C and 85 C. drift_mv is the larger change from 27 C. On the extracted core (`signoff sim signoff/schwa.toml trim --corner tt,slow_cold --samples 20` on commit eac8e82) it is 0.177 mV on the nominal die at tt (code 32, -0.109 mV at 27 C, -0.217 mV at -40 C, 0.068 mV at 85 C) and at most 0.360 mV over the 20 seeds, against 0.492 mV and 0.603 mV from the same command on commit b81fb5d with this testbench. The own stretch rows drift_after_trim and drift_after_trim_mismatch hold it at 0.5 mV.

## Gain-1 margin with a high-impedance source

With 100 kOhm on sin, the phase margin at gain 1 was 50.7 degrees at fast_hot and 54.9 degrees at tt on the extracted core and ladder, and 31.3 degrees at fast_hot with 1 MOhm. At gain 1 the pair's common source (tail) follows out, and inp hangs on tail through the pair's gate capacitance. The operating point at fast_hot gives each 8.4/5.25 finger 93 fF of cgs and 78 fF of cgb, both to tail because the well is tied there, so inp carried 342 fF to tail plus 12.7 fF of wiring. Its gate-drain capacitance to ld2 was only 7 fF (overlap and wiring). Through the source resistance, this capacitance returns part of the loop's signal into inp. In the voltage-injection run at 1 MHz and fast_hot, tail moved by 0.49 of inn and inp by 0.113 of inn at +81 degrees with 100 kOhm, which fits 365 fF. The return acts like a pole at 2/(Rs C), 8.7 MHz for 100 kOhm and 0.87 MHz for 1 MOhm. Varying only the source resistance (fast_hot, gain 1) gave:

| Source resistance on sin | 1 Ohm | 10 kOhm | 100 kOhm | 1 MOhm |
|---|---|---|---|---|
| Phase margin, before | 57.1 deg | 56.4 deg | 50.7 deg | 31.3 deg |

The same capacitance also loads tail, and it cost margin with the ADC switch open as well. We tried smaller pairs at the old W/L (hand runs on copies of the loop testbench's extracted deck, with the pair's devices and their wiring capacitance to tail scaled in place), at fast_hot with 100 kOhm and at slow_cold with the ADC switch open and ibias at 1.1 uA. Noise is the noise testbench's figure at slow_hot with the pair edited the same way.

| Pair a side | Gate area a side | PM, 100 kOhm | PM, 1 MOhm | GM, switch open | Noise, slow_hot |
|---|---|---|---|---|---|
| 2 x 8.4/5.25 (as built) | 88 um2 | 50.7 deg | 31.3 deg | 9.6 dB | 164.3 nV/rtHz |
| 2 x 5.6/3.5 | 39 um2 | 58.6 deg | 43.4 deg | 14.7 dB | 170.0 nV/rtHz |
| 2 x 4.2/2.625 | 22 um2 | 61.4 deg | 50.2 deg | 18.3 dB | 177.7 nV/rtHz |
| 2 x 2.8/1.75 | 10 um2 | 63.6 deg | 56.6 deg | not run | 198.3 nV/rtHz |

The pair is now 2 x 4.8/3 a side (29 um2). Its W/L is unchanged, so gm1, the trim step and the upper common-mode limit stay put, while the capacitance on inp falls to about a third. The trim absorbs the larger untrimmed offset, because the pair's share of the pre-trim sigma (0.36 mV in all) grows by a factor of 1.75 at most, against a span of 12 mV. To stop the return at source resistances near 1 MOhm as well, inp now carries an 18 um cap_cmim (0.49 pF) to vss, which divides what tail returns by about five. Its input pole is 0.27 MHz with 1 MOhm and 2.7 MHz with 100 kOhm.

The cost is flicker noise of the pair. Input noise at 10 kHz and gain 16 (`signoff sim signoff/schwa.toml noise --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives -j 2`, extracted core and ladder, before on commit b81fb5d):

| Input noise (nV/rtHz) | tt | slow_cold | slow_hot | fast_hot | fast_hot_slow_passives |
|---|---|---|---|---|---|
| Before | 140.1 | 125.3 | 164.3 | 155.4 | 162.9 |
| After | 148.4 | 132.8 | 173.6 | 163.8 | 171.0 |

The noise stretch row was already missed at the three hot corners and stays on the pending list. The signal range at gain 1 is unchanged (0.139 V to 0.806 V at tt, 0.111 V to 0.618 V at slow_cold, signal_range testbench), and so is the trim (span 12.84 mV and step 0.408 mV at slow_cold, 12.45 mV at the worst of 20 seeds).

## Loop over the ibias range

ibias sets every current in the core. At 0.90 uA the GBW at slow_hot was 0.966 MHz, and at 1.10 uA the gain margin at slow_cold with the ADC switch open was 9.61 dB. Rz traded the phase margin at fast_hot against that gain margin, and Cc traded the phase margin against the GBW. The smaller pair gave margin back at both ends (table above), and we spent it on both. Cc is now 17.5 um square (0.46 pF) in place of 18.5 um, which lifts the GBW by about 12%, and Rz is 400 squares (two 0.5/100 bars of rppd) in place of 320, which moves its zero down and buys about 2 degrees at fast_hot. No current was added, and gm2 is unchanged.

| Worst over the five corners, extracted | Before | After |
|---|---|---|
| PM at gain 1, 100 kOhm on sin (fast_hot) | 50.7 deg | 60.1 deg |
| PM at gain 1, 1 MOhm on sin (fast_hot) | 31.3 deg | 62.0 deg |
| GBW at gain 1, ibias 0.9 uA (fast_hot_slow_passives) | 0.964 MHz | 1.079 MHz |
| PM at gains 1, 2 and 16, ibias 0.9 and 1.1 uA (fast_hot) | 56.3 deg | 61.2 deg |
| GM at gains 1, 2 and 16, both switch states, ibias 0.9 and 1.1 uA (slow_cold, open) | 9.61 dB | 13.8 dB |
| PM at gain 1 (fast_hot) | 56.4 deg | 61.9 deg |
| GBW at gain 1 (slow_hot) | 1.057 MHz | 1.183 MHz |
| GM at gain 1, switch open (slow_cold) | 10.7 dB | 15.1 dB |

The figures come from `signoff sim signoff/schwa.toml loop --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives -j 2` on the extracted core and ladder, before on commit b81fb5d with the new rows added, after on the commit that carries this note. The own rows phase_margin_source, phase_margin_source_1meg (stretch), gbw_ibias, phase_margin_ibias and gain_margin_ibias hold them.

## Acquisition at gain 16 after the loop was rebalanced

With the new Cc and Rz, the acquisition of the discharged hold capacitor at gain 16 took 34.8 us at slow_cold (sampling testbench), against 28.2 us before. The slow mode of the tap resistance and the lead capacitor is sensitive to both sizes, as the sweeps above show. With the old Cc and Rz restored in a copy of the extracted deck it was 28.4 us, and with the input capacitor removed 34.8 us, so the compensation moved it. We swept the lead capacitor on copies of the same deck (slow_cold, gain 16):

| Lead capacitor | 17.5 um | 17.75 um | 18.0 um | 18.25 um | 18.5 um |
|---|---|---|---|---|---|
| Acquisition | 35.5 us | 34.8 us | 28.4 us | 29.0 us | 29.7 us |

The lead capacitor is now 18 um square (0.49 pF), in the ladder's schematic and its drawing.

With the ladder redrawn, `signoff sim signoff/schwa.toml sampling --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives -j 2` gives at gain 16:

| Acquisition at gain 16 | tt | slow_cold | slow_hot | fast_hot | fast_hot_slow_passives |
|---|---|---|---|---|---|
| Before (lead capacitor 17.75 um, old Cc and Rz) | 20.3 us | 28.2 us | 24.9 us | not recorded | 25.0 us |
| After (18 um, new Cc and Rz) | 20.4 us | 28.4 us | 25.2 us | 15.1 us | 25.1 us |

The figures before are from the CI run on commit 350619d. Gain 1 takes 1.2 us to 2.1 us. The stretch row stays missed at slow_cold and fast_hot_slow_passives, and slow_hot now misses it by 0.18 us as well, so the row stays on the pending list.

## Input capacitor shorted ld2 in the drawn core

The first drawing of the core placed the input capacitor right of Rz, and LVS found ld2 merged with vss. The ld2 track runs on Metal5 from Rz's tap to the pair, and Metal5 is also the MIM's bottom plate, which was on vss. The capacitor now stands left of Rz, where no Metal5 track passes.

## Calibration testbench slowed by the resistor bodies, and its operating point

With the core and the ladder drawn, one calibration run at tt took about 150 s to 250 s of analysis, and the 45 runs of the calibration rows took three quarters of CI. The extraction gives every rhigh and rppd strip a floating body node (82 in all), and the time went into Sparse 1.3 factoring the coupling capacitors around them, not into more time points (README, "Resistor bodies in the extraction and run time"). The operating point, taken with the supply up and en low, needed gmin stepping at every corner and ngspice's transient fallback at slow_cold, because the powered-down circuit leaves many nodes held only by leakage. More Newton iterations (itl1 1000), a pivot tolerance of 1e-20 and a nodeset on the comparator's SR latch each cleared some slow_cold seeds and not others, in operating-point runs of the deck (the first two at the five corners and the 20 slow_cold seeds, the nodeset at four seeds).

The three whole-circuit testbenches now select KLU, which leaves a sixth of the fill-ins, and start from a supply ramp with en low, so every node starts at zero and the operating point is found directly. The gain windows are 60 us instead of 100 us. One run at tt takes 74.6 s instead of 153.6 s (hand runs on this machine, deck of commit b81fb5d before), and the 45 calibration runs of a whole `signoff sim signoff/schwa.toml calibration` gave their figures with no stepping or fallback note.

## Bias testbench lost its devices on the extracted bias

The bias testbench read its margins and leg currents through the bias block's instance names (MN1, MNC0 and the like). Magic's extraction numbers the drawn devices anew, so on the drawn bias those names are gone and the testbench could give no figure. It now reads copies of the measured devices, which stand in the testbench outside the IP on copies of the block's nodes. After the first operating point each copy node is set to the voltage of its original, and a second operating point reads each copy's vds less vdss and its drain current. On the schematic the copies give the instance reads to every printed digit (MF's margin 8.926 kT/q and MP1's current error -0.193% at tt, read both ways in one hand run of the bias testbench). The copies carry their own mismatch draw, so they read the nominal die, which is what the bias rows judge.

The mirror's 4/10 units are now drawn as two 2/10 halves, placed symmetrically in one column, and MNC1 as two 1/1 halves either side of MNC0's centre. The narrower halves moved MN1's margin at tt from 5.16 to 5.00 kT/q and its current error at slow_cold from -0.72% to -1.24%. The smallest margin over the corners and the ibias range is unchanged (4.33 kT/q at fast_hot with 0.9 uA, MN0), from `signoff sim signoff/schwa.toml bias --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives -j 2`, before on commit b949192 with the schematic and after on commit 68d2be5 with the extracted bias.

## Comparator resolution on the drawn layout

The comparator was drawn by layout/schwa_comparator.tcl and given a testbench of its own (comparator testbench), which feeds inp through the open-loop output's source resistance (3.6 MOhm, the largest of the five corners) with the ADC load on it, and inn from vcm through 200 Ohm. Each side of the pair is now two halves of 0.5/0.5 placed ABBA about the tail switch, so the schematic has M1A, M1B, M2A and M2B in place of M1 and M2. The wire loads Cw1 to Cw10 are gone.

The row asks for the smallest input decided right in both senses to be at most 1 mV. It is missed on the schematic at two corners and on the extracted layout at every corner:

| Resolution (mV) | tt | slow_cold | slow_hot | fast_hot | fast_hot_slow_passives |
|---|---|---|---|---|---|
| Schematic | 0.9 | 0.75 | 0.55 | none up to 1.5 | none up to 1.5 |
| Extracted, each of the three track orders below | none up to 1.5 | none up to 1.5 | none up to 1.5 | none up to 1.5 | none up to 1.5 |

The schematic's figure is set by kickback. When the strobe rises, the tail node jumps from about 0.47 V to 1.03 V and p1 and p2 from 0 V to about 1 V within 20 ns, and the pair's gate charge moves inp by 0.85 mV at tt before the latch decides, while inn sits on 200 Ohm and does not move. This reads as an offset of the same size. On the extracted layout the latch decides the same way for both signs at every level, so the wiring adds an offset beyond 1.5 mV. Removing every extracted coupling capacitor of clk and clkb from a copy of the tt deck left all 22 levels wrong, so the clock wiring alone does not set it.

We tried three orders of the Metal4 tracks, each extracted with `signoff extract signoff/schwa_comparator.toml schwa_comparator` and simulated with `signoff sim signoff/schwa_comparator.toml comparator`:

1. Nets of one row at the ends, shared nets in the middle (outa outb clkb p1 p2). clkb coupled 4.7 fF to outb and 1.1 fF to outa, and 4.6 fF to p1 and 0.9 fF to p2.
2. Each side of the latch and of the pair beside the same neighbour (outa clkb outb, p1 tail p2), with two empty tracks between the groups. clkb then coupled 5.4 fF to outa and 4.6 fF to outb.
3. As 2, with two empty tracks on each side of outa, clkb and outb. clkb coupled 2.0 fF to outa and 1.7 fF to outb.

The third order is kept. The calibration testbench, whose comparator input is the open-loop output's full swing, calibrates as before with the comparator extracted (second order): at tt `signoff sim signoff/schwa.toml calibration --corner tt --samples 0` gave code 32, offset -0.093 mV, t_ready 2.023 ms and 5.71 uW. The row went on the pending list until the redrawing below, which found the cause in the wiring's asymmetry and in the testbench's leakage drop.

## Comparator offset from asymmetric wiring, and the redrawn comparator

Hand runs of copies of the comparator testbench's run folders, sweeping the input in steps from -3 mV to +3 mV, showed what the first drawing lacked:

- The extracted comparator had a systematic offset of -12.5 mV at tt, the same with inp on 200 Ohm as on 3.6 MOhm, so the wiring set it and not the kickback. Setting every mirrored pair of extracted coupling capacitors to its mean brought the trip point to +0.25 mV. Doing it for p1 and p2 alone, or for outa and outb alone, brought it within about 1 mV, and for sa and sb alone it did nothing. The largest differences were p1-tail 3.72 fF against p2-tail 2.69 fF, outb-p1 1.07 fF against outa-p2 0.24 fF, and outa-sa 1.36 fF against outb-sb 0.77 fF.
- Each net's Metal4 track ran between its outermost drops. With the pair ABBA, p1's track spanned from M3 at the far left to M1B, and p2's from M2A to M4 at the far right, so drops of outb on the right crossed p1's track where no drop of outa crossed p2's. The clock inverter sat on the left only and the SR latch on the right only, and the track order gave mirrored nets different neighbours.
- On the schematic at fast_hot the trip point sat at +6.5 mV to +7 mV, and at 0 mV with inp on 200 Ohm. The ADC load's off discharge switch and junctions leak about 1.8 nA at 85 C in the ff corner, which drops 6.6 mV across the testbench's 3.6 MOhm, so the pins never saw the intended level. In the amplifier the integrating second stage absorbs this current, so the drop belonged to the testbench.
- The decisions between -0.9 mV and +0.4 mV at tt depended on the direction of the sweep. A copy with `.option reltol=1e-5 vntol=1e-8` gave one clean trip point at -0.25 mV, and a maximum step of 10 ns instead of 100 ns did not, so this was the simulator's integration error on nodes near 0.4 V, not hysteresis.

The comparator was changed as follows:

- The drawing is mirror-symmetric in its wiring as well as its devices. Every device sits in a mirrored slot about the pair's axis, its pads drop one micron outside the slot whatever its width, and both rings drop to their tracks at both corners. The clock inverter is two mirrored halves in parallel, and the SR latch's halves sit mirrored.
- Mirrored nets with drops on both sides (outa and outb, p1 and p2, inp and inn, q and qb) run on neighbouring tracks of one extent between two vss shields. Nets with drops on one side only (sa and sb, ra and rb, nq and nqb) share one track split at the axis.
- The pair's halves put tail on the pad nearer the axis for M2A and M2B and on the outer pad for M1A and M1B, so the drops of p1 and p2 are neighbours of each other, not of tail on one side and of the tail switch's vdd pad on the other.
- A second inverter stage (MA2P, MA2N, MB2P, MB2N) drives the SR latch, which is now made of NOR halves with active-high inputs ra and rb, so the latch's state reaches outa and outb only through two gate-drain capacitances. The sense is unchanged (q high when inp is above inn).
- The testbench takes an operating point with the comparator in reset and sets a series source (Vtrim) so that the pins sit at the intended level. It judges each decision against the pins' sign 0.5 us before the strobe and prints how far the pins sat from the intended level (pin_error_mv). It runs at reltol 1e-5 and vntol 1e-8.

With these, the largest mirrored differences of the extracted coupling capacitors (`signoff extract signoff/schwa_comparator.toml schwa_comparator`) are 0.095 fF (p1-vss against p2-vss), 0.045 fF (inn-tail against inp-tail) and 0.042 fF (clkb-outa against clkb-outb). The unequal SR latch halves leave q-vss and qb-vss 5.1 fF apart, two inverter stages away from the latch. The area grew from 3383.5 um2 to 3744.5 um2.

`signoff run signoff/schwa_comparator.toml -j 2` (commit a4a760a) gave SIGNOFF PASS, and `signoff sim signoff/schwa_comparator.toml comparator --schematic -j 2` at the five corners gave the schematic's figures:

| Corner | Resolution, extracted (mV) | Resolution, schematic (mV) | Trip point, extracted (mV) | Trip point, schematic (mV) | Kickback, extracted (mV) | Pin error, extracted (mV) |
|---|---|---|---|---|---|---|
| tt | 0.55 | 0.4 | -0.50 to -0.45 | -0.40 to -0.35 | 1.59 | 0.007 |
| slow_cold | 0.55 | 0.5 | -0.55 to -0.50 | -0.50 to -0.45 | 1.00 | 0.010 |
| slow_hot | 0.55 | 0.4 | -0.55 to -0.50 | -0.40 to -0.35 | 1.07 | 0.011 |
| fast_hot | 0.4 | 0.35 | -0.35 to -0.30 | -0.30 to -0.25 | 2.34 | 0.079 |
| fast_hot_slow_passives | 0.3 | 0.3 | -0.25 to -0.20 | -0.25 to -0.20 | 1.93 | 0.086 |

The trip points come from hand runs of copies of those run folders with the level swept from -1 mV to +1 mV in steps of 0.05 mV, the source trimmed as in the testbench. Every sweep had exactly one trip point. What remains is the kickback onto inp, which sits on the open-loop output's resistance while inn sits on 200 Ohm, and the layout adds at most 0.15 mV to it.

A planted fault (tests/faults/comparator_inputs_swapped.patch) swaps the pair's gates in the schematic and the drawing alike. LVS still matches and the resolution row reads 99 mV, as the testbench's own known answer requires, and the second `signoff run signoff/schwa_comparator.toml -j 2` passed with it. With the redrawn comparator extracted, `signoff sim signoff/schwa.toml calibration --corner tt --samples 0 -j 1` gave code 32, offset -0.093 mV, pre-trim offset 0.113 mV, t_ready 2.023 ms and 5.69 uW to 5.71 uW over the five gains, as before. The calibration testbench was not run at the other corners or with mismatch.

## Trim steps uneven where the most significant units switch

The trim testbench gave a largest step error of 0.386 LSB over the 20 gated seeds at slow_cold, and a draw outside the gated seeds had reached 0.80 LSB, with one seed calibrated a full step from zero where the rounding should leave half a step. The trim rows judge only the mean step and the span, so none caught it. We ran 40 seeds on the extracted core (`signoff sim signoff/schwa.toml trim --corner tt,slow_cold --samples 40 -j 2` on commit b949192; the rows never run seeds 21 to 40) and read every step from the logs:

| Step error, sigma over 40 seeds | tt | slow_cold | Units that change |
|---|---|---|---|
| Code 31 to 32 | 0.146 LSB | 0.185 LSB | 63 |
| Codes 15 to 16 and 47 to 48 | 0.094 LSB | 0.121 LSB | 31 |
| Codes 7 to 8, 23 to 24, ... | 0.086 LSB | 0.110 LSB | 15 |
| Odd codes (g0 alone) | 0.022 LSB | 0.028 LSB | 1 |
| Nominal die, largest step | 0.018 LSB | 0.026 LSB | |

The error grows with the square root of the number of units that change, for a unit current sigma near 2.0% at tt and 2.4% at slow_cold. That is the kit's mismatch on a 0.5/80 unit in weak inversion (3.9 mV um of threshold over 40 um2 is 0.62 mV, times gm/Id of about 31 /V at 27 C and 40 /V at -40 C, with 4 nm of width sigma adding 0.8%). The nominal die's steps are within 0.026 LSB, so the steering switches, the two drain levels and the replica's gm add nothing that shows, and the replica only scales every step together. The largest error sat at code 32 in 18 of the 40 seeds at slow_cold. Placement would change none of these figures, because the simulated mismatch has no gradient.

t5 and t4 now steer three equal segments of 16 units through a small decoder inside the DAC (st1 = t5 or t4, the middle segment on t5, st3 = t5 and t4), so a major step sets 16 units against 15 instead of 32 against 31. The logic's interface is unchanged. The unit array has three ring blocks of 19 rows, split symmetrically about its middle row, and the drawing script checks that every group of more than one unit has its centroid on the array's before it writes the GDS. The same 40-seed run on the new extracted core gives:

| Largest step error | tt, seeds 1 to 20 | tt, seeds 21 to 40 | slow_cold, seeds 1 to 20 | slow_cold, seeds 21 to 40 |
|---|---|---|---|---|
| Before | 0.302 (code 32) | 0.331 (code 32) | 0.386 (code 32) | 0.415 (code 32) |
| Segments of 16, 1/80 units | 0.202 (code 16) | 0.166 (code 16) | 0.257 (code 16) | 0.202 (code 16) |
| Segments of 16, 0.5/80 units (kept) | 0.204 (code 32) | 0.358 (code 16) | 0.276 (code 32) | 0.495 (code 16) |

The step at code 32 has a sigma of 0.102 LSB at tt and 0.131 LSB at slow_cold with the kept design. Seed 26 at slow_cold is the worst of the wider draw: its three major steps are -0.335, -0.495 and -0.434 LSB, because the 15 lower units that each major step sets against a segment run high together.

The 1/80 units (twice the area) gave the lowest errors but raised the trim step at the hot corners, to 0.503 mV at fast_hot and 0.506 mV at fast_hot_slow_passives against 0.475 mV and 0.478 mV with 0.5/80 units, which misses the trim step row's 0.5 mV (`signoff sim signoff/schwa.toml trim --corner tt,slow_cold,slow_hot,fast_hot,fast_hot_slow_passives --samples 0 -j 2`, both designs). The step at tt rose by 1.2% and at slow_cold by 0.8%, and a hand run of the tt deck at 85 C showed 7.3% more step than at 27 C, against 5.1% with the narrow units. We did not find the cause in the time, so the units stay 0.5/80. A wider unit with the reference count raised to bring the hot step back is the next step, and must be checked against the span at slow_cold (12.37 mV at its lowest seed now).

Note that the seeds are a new draw of every device after each change, because the extracted netlist's device order moved, so a seed's codes and offsets before and after are not comparable one by one.

## Drift after trim over the seeds, after the redrawing

In the CI run on a clean clone of commit f23d19e the own stretch row drift_after_trim_mismatch reads 0.562 mV at seed 20 at tt, over its 0.5 mV goal. That die has 2.2 mV of offset at mid code and keeps code 37, and its offset at the kept code moves from -0.19 mV at 27 C to -0.75 mV at -40 C and +0.36 mV at 85 C, linear in temperature. The other 19 seeds stay within 0.42 mV. The seeds draw other dies since the trim DAC, the bias and the comparator were redrawn, because the extracted netlist's device order moved: seed 8, the worst before at 0.453 mV, gives 0.266 mV now. The smaller mirror (M3 and M4 at 0.8/2.5, above) already spread the drift from seed to seed, and a mirror of larger area at the same current density costs phase margin at gain 1 at fast_hot, now 58.8 deg. No attempt has been made on it yet, and the row stands on the pending list with its figure.

## Transistor-level logic in the macro's calibration

The macro's own row was to be the calibration testbench on the extracted macro with the logic at transistor level, as the flow's kit cells. No such run has reached done yet. A calibration deck of the macro run on its schematic at tt (`signoff sim signoff/schwa_pga.toml` with `--schematic`, the deck not committed) stopped on "timestep too small" at 40 us after 1,310 s of analysis, on a node inside the logic, and again at 150 us after 453 s with a shunt capacitor on every node, on clk. The logic's cell nodes carry only device capacitance, and Newton stalls on them at the clock edges. Even where it runs, one run takes many times the 96 s of the co-simulated calibration, so it would not fit beside the whole circuit's sign-off in CI's 30 minutes.

The macro's configuration therefore runs a start-up testbench instead (bench/macro_start.sp, 200 us from a supply ramp with en low). On the extracted macro, 1 fF from every node to ground still stopped at 105 us ("timestep too small", on the ibias source's mirror gate), and the same with trapezoidal integration at 135 us and with gmin 1e-11 at 185 us. With 10 fF the run reached 200 us in 339 s, and t5 rose 75.0 us after en, as with the co-simulated logic, but cal had not risen by 200 us, where the co-simulated logic raises it 155 us after en (hand runs of copies of the run folder that `signoff sim signoff/schwa_pga.toml macro_start --corner tt -j 1` wrote for the first version of the deck, which stopped at 200 us with 1 fF, the shunt changed by hand). With the stop at 300 us, `signoff sim signoff/schwa_pga.toml macro_start --corner tt -j 1` on commit 0ec43a5 stopped at 235 us on clk, so the deck stops at 200 us. Why cal has not risen by then is not found, and its row (macro_start) stands on the pending list as a miss. The calibration row stands there too, and the rows on the trial bit and the reset state hold what this testbench measures.
