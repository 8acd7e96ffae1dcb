Design review
=============

The plan was reviewed before design work began, with only the specification
and the plan in hand. Each finding below was worked as a concrete case and
checked by hand calculation. We keep the finding, its severity, what was
changed, and the test or run that now covers it. Finding R12 came up while
the first circuit was built, and S1 to S3 come from a second reading of the
plan.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A trim unit copied from the tail scales with 1/(gm/Id), so the step
       moves from 0.32 mV at slow_cold to 0.57 mV at fast_hot, more than the
       1.31 ratio that trim_span and trim_step allow together.
     - blocks trim rows
     - The unit is the difference current of a gm replica of a pair device,
       driven by a fixed fraction of vcm, so the step is a device ratio times
       a fixed voltage.
     - trim bench at tt, slow_cold and fast_hot in CI (step 0.411 mV,
       0.440 mV and 0.485 mV, a ratio of 1.18). Outside CI, with the op-amp
       of the first cut, the step read 0.447 mV slow and hot, 0.411 mV fast
       and cold, and 0.477 mV fast and hot at 1.08 V.
   * - R2
     - At gain 2 the tap resistance (2 MOhm) and the inn capacitance put a
       pole below crossover, and rhigh's substrate capacitance makes it worse.
     - blocks stability
     - A cap_cmim lead capacitor from out to inn inside the ladder cell,
       shorted by the gain-1 tap. It is 0.2 pF rather than the planned
       0.1 pF, because the pair was widened for 1/f noise and its gate
       capacitance at inn grew to about 0.3 pF (gain 2 at fast_hot read
       57 degrees with 0.1 pF and 71.5 degrees with 0.2 pF).
     - loop bench pm_deg at gains 2, 4, 8 and 16, every corner, loop broken
       at the pair's gate with the kit's rhigh model
   * - R3
     - gm2/gm1 of 10 leaves too little phase margin once the mirror doublet
       and the first-stage node are counted.
     - risks phase_margin
     - Second stage at 3 uA, Cc with a nulling resistor, node capacitances
       in the budget. The first cut had gm2/gm1 of 12.1 to 13. The op-amp
       resized for noise has 11.4 to 11.5 (tail 0.37 uA, Cc 0.61 pF, Rz of
       84 squares), and its simulated margin at gain 1 is 67 degrees or
       more at every corner, so we kept it.
     - loop bench at gain 1 on the extracted core, every corner; gm_ratio
       of the model bench (11.5 to 11.7 at the five corners, see M1)
   * - R4
     - Keep-or-clear search truncates, and 1 nA units of 5% mismatch add
       MSB nonlinearity.
     - risks offset_mismatch
     - Rounding (see R12) and units sized for matching at -40 C.
     - calibration bench logs final_code at every corner and seed; trim
       bench over all 64 codes
   * - R5
     - An output span to 0.05 V and 1.1 V does not exist at 1.08 V.
     - risks gain_error
     - Output range 0.15 V to vdd - 0.3 V, plain PMOS second-stage load,
       bench levels vcm and vcm + 20 mV.
     - gain bench at every corner
   * - R6
     - The PMOS reference leg was missing from the power budget.
     - degrades power_stretch
     - Reference and cascode legs of 0.1 uA each.
     - calibration bench power_uw at tt (5.71 uW); branch listing in the
       README
   * - R7
     - The noise budget counted only the pair.
     - degrades noise
     - All terms budgeted; the figure is printed with per-device
       contributions.
     - noise bench at every corner, every device's contribution written
       beside its log (noise_contributions.txt)
   * - R8
     - The ladder's foot current flows through vcm's source resistance.
     - risks gain_error
     - vcm source under 500 Ohm as a port condition; benches use 200 Ohm.
     - gain bench with the 200 Ohm source
   * - R9
     - CI time of the calibration runs is near the 30 minute aim.
     - risks CI time
     - The deck sets its maximum step and saves only the measured nodes.
       It runs at reltol 1e-4, which two mismatch seeds needed.
     - analysis_s of the calibration bench (64 s at tt) and the time of
       the whole sign-off run (7.5 minutes on 8 cores), in the README
   * - R10
     - A 2% window on the final output would print no t_ready for a part
       that passes.
     - blocks ready_time
     - Window of 16 x 1.5 mV around vcm + 320 mV.
     - calibration bench figures script and its tests
   * - R11
     - The model's gm1/(2 pi Cc) is a gain-bandwidth product, while the loop
       crosses unity 14% to 18% lower.
     - risks model_gbw
     - gbw_mhz is read as abs(T) f at 100 kHz, fu_mhz printed apart.
     - loop bench prints both, and the model bench compares its
       gm1/(2 pi Cc) with gbw_mhz from the same deck (row model_gbw, every
       corner)
   * - R12
     - A half unit that is always on shifts the trim code but not the
       residual: the comparator sees it during the search and the output
       keeps it afterwards, so the search still truncates to one step on
       one side (0 to 0.4 mV).
     - risks offset
     - The extra unit sinks from the first-stage output side only while
       follow is high, which is from enable to done. During the search the
       DAC reads half a step low, so the kept code is the nearest one. At
       code 32 with follow high the DAC is exactly balanced, so pretrim_mv
       needs no correction for the first trial code.
     - calibration bench offset_mv and final_code; trim bench prints the
       half step

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - S1
     - The gm replica driven by a few millivolts has a mismatch offset of
       about 5 mV, as large as its drive, so a one-sigma die gets a zero or
       reversed trim unit.
     - blocks offset_mismatch
     - The replica is driven by vcm/10 (about 40 mV) from an rhigh divider,
       and the difference current is divided down to the 1 nA unit in the
       mirrors. Its devices are now 12/7 (84 um2 each, about 0.3 mV of
       offset sigma, under 1% of the drive), at the op-amp pair's current
       density so that the step follows gm1 over corners.
     - rows trim_step_mismatch and trim_span_mismatch of the project's
       configuration (trim bench, 20 seeds at tt and slow_cold);
       offset_mismatch
   * - S2
     - No bench shows that gains 1, 2, 4 and 8 are the gains delivered; a
       swapped tap passes every row.
     - risks function
     - The calibration bench steps gains 1 to 8 with sin at vcm + 20 mV and
       prints power_uw for gain G only when out lies within G x 1.5 mV of
       vcm + G x 20 mV.
     - row gain_taps of the project's configuration (figure
       gains_not_delivered, every corner); figures-script tests with swapped
       taps and with a missing window
   * - S3
     - The loop rows can pass without the extracted core, and the loop bench
       named the op-amp alone, leaving out the trim DAC's load.
     - risks phase_margin
     - The loop bench instantiates the whole core with its trim DAC, and
       the core's cell now carries its layout, so every row of the main
       configuration runs on the extracted core. The core's own
       configuration of kind analog holds the core_gbw row on the core
       alone.
     - loop bench on the extracted core; core_gbw of the core's
       configuration

Review of the first circuit
---------------------------

The first circuit was run at crossings of the specification's ranges and
over more mismatch draws. C1 to C3 were measured, and C4 to C7 were worked
from the netlists. Five corners are now locked, adding slow_hot (ss,
1.08 V, 85 C, slow passives) and fast_hot_slow_passives (ff, 1.32 V, 85 C,
slow passives).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - C1
     - At slow_hot the GBW was 0.891 MHz, because the pair's weak-inversion
       gm falls as 1/T at a fixed tail current while the slow MIM raises Cc.
     - blocks gbw
     - Cc cut from 0.61 pF to 0.46 pF (17.5 um square). The tail current
       was kept, because the trim step is the replica's current over gm1.
       Rz moved to rppd to hold the margin at both ends (see C2).
     - gbw and core_gbw at slow_hot on the extracted core
   * - C2
     - At fast_hot_slow_passives the mirror output device sat at 37 mV of
       drain voltage, so the loop gain was 60.4 dB, the GBW 0.63 MHz and
       the gain error -1.26%. The degeneration drop followed the resistor
       corner and the second stage's gate level the MOS corner.
     - blocks dc_gain, gbw, gain_error
     - Degeneration cut from 840 to 300 squares of rhigh (75 mV at tt), so
       the mirror output keeps about 0.15 V whichever way MOS and passives
       move. The mirror is 3/3 for its pole, and the upper second-stage
       device 9.75/1.5 for less capacitance on ld2.
     - dc_gain, gbw and gain_error at fast_hot_slow_passives on the
       extracted core; the crossings table in the design notes
   * - C3
     - In a 20-seed draw other than the project's, 2 of 20 calibration runs
       at tt stopped with "timestep too small" at the enable edge.
     - blocks offset_mismatch for those draws
     - The kit buffer in front of the bias released its power-down switches
       in 0.24 ns, and Newton iterates on the rhigh strings ran away at that
       edge. The bias now makes its own slow enable through 0.15/4
       inverters, so the switches let go over 4 to 8 ns. On 100 seeds run
       to 20.2 us, the old bias stopped once, and the new one never.
     - two more 20-seed draws at tt, outside CI, with their counts and
       offset range in the README
   * - C4
     - The pre-trim offset sigma is 0.47 mV, so no seed asked the search for
       more than about 1.5 mV, and the trim's reach was never shown.
     - risks offset
     - None needed in the circuit. A testbench source between the input
       select and the pair's gate injects -10 mV and +10 mV.
     - own row calibration_range, every corner
   * - C5
     - The sequencer resets only while en is low, and the co-simulation
       started with its registers at zero, so a power-up with en high
       passed in simulation for a reason that silicon does not share.
     - risks offset
     - en low until vdd is in range is a port condition. The startup
       testbench ramps vdd in 20 us with clk running and en low, raises en
       20 us later, and starts the logic away from its reset state from a
       bench-only co-simulated library. The SR latch's nodeset was removed
       from the calibration testbench.
     - own row startup, every corner; the RTL testbench starts the logic
       from random and overwritten register states (row logic_bench)
   * - C6
     - A long overload toward the top rail was expected to leave about 2 ms
       of memory on the mirror's bypass capacitors.
     - degrades
     - None needed. Once out leaves the rail the bypass capacitor
       discharges through its resistor in microseconds, since R C is
       0.45 us with the mended 0.5 MOhm degeneration.
     - own stretch row overload_recovery (at most 100 us), every corner
   * - C7
     - At gain 1 the pair's input equals out, so the pair's common-mode
       range, not the output stage, sets the signal range.
     - degrades
     - The smaller degeneration lowers the bottom of the range at gain 1.
       The top at gain 1 stays at the pair's common-mode limit, and each
       gain's range is stated in the README.
     - own stretch rows signal_range_bottom and signal_range_headroom at
       gains 1, 2, 4 and 16, tt and slow_cold

Model, logic and sampling
-------------------------

These cases came up while the model, the logic's testbenches and the
sampling testbench were built. Each was worked on the netlists and the
operating points named below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - M1
     - The second stage is M5 (2/0.5) under M5B (9.75/1.5) on one gate.
       Taking M5B's gm as gm2 reads 68.9 uA/V at tt, while the pair of
       devices gives 56.5 uA/V, so gm_ratio would read 14 instead of 11.6.
     - risks gm_ratio
     - The model forms the stack's short-circuit transconductance from both
       devices' gm, gmb and gds, and its output conductance the same way.
     - model bench gm_ratio at every corner; a known-answer test of the
       stack reducing to its lower device
   * - M2
     - The extracted netlist renumbers the devices and swaps drain and
       source on some, so a model that names devices reads nothing, or the
       wrong device, after extraction.
     - blocks model_gbw
     - The model bench finds each device from its connections alone (gate
       on inp or inn, gate on ld1 or ld2, channel on out), on the schematic
       and the extracted netlist alike.
     - model bench on the extracted core at every corner, and with
       --schematic at tt
   * - M3
     - At gain 1 out sits on vcm, so no current flows in the ladder at the
       operating point and its load on the second stage cannot be read
       there.
     - degrades model a0_db
     - A second operating point with sin 10 mV up reads the ladder's
       current through a sense source in the model deck.
     - model bench a0_db against the loop's a0_db at every corner
   * - M4
     - A model that reads a missing or cut operating-point file would
       print figures from nothing.
     - blocks model_gbw
     - The reader stops with the file and line, and names each missing
       device role or scalar.
     - pytest cases on a missing file, a cut line and a file without the
       second stage
   * - L1
     - A release of en inside a flip-flop's recovery window could start
       some registers of the search one clock before others.
     - risks offset
     - en clears every register at once, and its release passes a
       two-stage synchroniser. Until the synchroniser's output rises the
       sequencer reloads its reset state, so the release can move no
       register. The start-up count includes the two stages, so done still
       comes at the 200th clock.
     - RTL testbench (en released on a clock edge, en dropped in mid-search,
       done at clock 200); the flow times the synchroniser at both corners
   * - L2
     - A search that keeps the bit on the wrong comparator sense runs the
       trim to a rail code and still passes a testbench that only waits for
       done.
     - blocks offset
     - The RTL testbench checks that the kept code is the nearest one for
       offsets across and beyond the trim range.
     - row logic_bench; planted fault search_sense
   * - L3
     - A second stage whose current source is drawn with a third of its
       devices still calibrates, and only the loop's phase margin and the
       model's gm_ratio show it.
     - blocks gm_ratio
     - None needed in the circuit; the model bench carries the row.
     - planted fault second_stage_current (gm_ratio 5.06 at tt)
   * - A1
     - The ADC's hold capacitor, discharged between samples, pulls out to
       about 0.06 V by charge sharing each time the switch closes. The
       class-A output then slews on its 3 uA source, and at gain 16 the
       closed loop settles with a 2.6 us time constant that the 0.2 pF
       lead capacitor sets.
     - degrades
     - None in the circuit. The acquisition time is measured and stated in
       the datasheet.
     - own stretch row acquisition (at most 25 us, gains 1 and 16, every
       corner)

Review of the whole specification built
---------------------------------------

The circuit that first met every locked row was run again with copies of
its testbenches that change one condition (mismatch seed, signal level,
ADC switch state, corner). None of these cases broke a locked row, because
those rows judge gain on the nominal die and stability at one signal level
with the ADC switch closed. Each case is now an own row of the whole-circuit
configuration. The figures below are from the CI run on a clean clone of
commit 350619d.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - F1
     - Gain error at gain 16 over the calibration testbench's 20 seeds ran
       from -1.76% to +0.96% at tt, 7 of 40 seeds beyond 1% at tt and
       slow_cold. Each ladder segment was one 0.5/148 rhigh strip (about
       0.6% sigma), and gain 16 is one segment against fifteen, so the
       tap-16 ratio sigma was 0.51%.
     - blocks gain accuracy on about one die in six
     - Each segment is four 1.8/137 unit strips (246 um2 a strip), drawn
       interleaved so that every segment's centroid is the array's, with an
       end dummy at each side. The tap-16 ratio sigma is 0.16% over 300
       draws of the schematic and 0.14% over the 20 seeds extracted. The 1.8 pF of substrate capacitance this adds
       needed a larger lead capacitor (F2, A2).
     - own rows tap_ratio_mismatch and gain_error_mismatch (20 seeds, tt and
       slow_cold, extracted ladder): tap ratio errors from
       -0.30% to +0.25%, gain error from -0.42% to +0.11%
   * - F2
     - Gain 1 with sin at 0.55 V, inside the stated slow_cold range, had
       54.2 deg of phase margin at slow_cold and 42.6 deg at ss, 1.08 V,
       -40 C with fast passives. The 0.5/0.13 switches reach about
       500 kOhm near mid-supply when cold.
     - blocks stability inside the stated range
     - The sin switch is 4/0.13 a side and every tap 2/0.13 a side. The sin
       switch, not the tap, set most of the loss, through the pair's
       gate-drain capacitance on inp.
     - own rows phase_margin_range (gain 1, sin at 0.15 V, 0.4 V and 0.6 V)
       and phase_margin_range_gain2 (out at 0.15 V and 0.8 V), every
       corner: 56.3 deg and 72.1 deg at worst (fast_hot)
   * - F3
     - With the ADC's sampling switch open, the gain margin at gain 1 was
       3.2 dB at ff, 1.32 V, -40 C and 4.3 dB at slow_cold. Rz (640 squares
       of rppd) put the zero below crossover, so the loop gain flattened
       near gm1 Rz.
     - risks oscillation with the ADC idle
     - Rz is 320 squares and Cc 0.52 pF, so the loop gain falls through
       crossover. The gain margin at slow_cold and the phase margin at
       fast_hot now trade against each other through Rz, and both sit a few
       units above their limits.
     - own rows gain_margin (gains 1, 2 and 16, switch closed and open) and
       phase_margin_adc_open, every corner: 10.7 dB (slow_cold, switch open)
       and 74.2 deg at worst
   * - F4
     - At fast_hot_slow_passives the bias block's input cascodes sat at
       21 mV of drain voltage and its legs ran 2.4% high. An rhigh drop set
       the cascode gates, and it moves against the MOS corner.
     - degrades
     - A strong-inversion diode sets the cascode gates and a level-shift
       diode feeds the input, and the PMOS reference is a plain diode copy
       of the unit source. The core's own unit sources stay near their
       saturation limit, which the tail's common-mode room sets, and the
       testbench prints them apart.
     - own row bias_cascode_margin (at least 4 kT/q, every corner):
       4.18 kT/q at fast_hot
   * - A2
     - The rebuilt ladder's substrate capacitance left the lead capacitor
       out of balance with the ladder, and acquisition at gain 16 took
       about 30 us at slow_cold against 22.2 us before. After the loop has
       settled, out recovers in a slow mode set by the tap resistance and
       the lead capacitor, and a smaller ladder mode overshoots the band.
     - degrades (stretch row)
     - The lead capacitor was swept on the schematic and again on the
       extracted ladder, and kept at the size with the shortest
       acquisition. The slow mode rests on the ladder's resistance and
       substrate capacitance, which the matching fixes.
     - own stretch row acquisition at gain 16: 28.2 us at slow_cold, on the
       pending list

Review of the drawn ladder
--------------------------

With the core and the ladder drawn, every configuration passed, but only at
the testbenches' ideal points: sin through 10 kOhm and an exact 1 uA into
ibias. Copies of the sign-off decks on the extracted cells that change one
condition (the source resistance on sin, the ibias value, the temperature at
a fixed trim code, the extracted netlist) broke the margins. Each case is now
an own row of the whole-circuit configuration, and every testbench feeds
ibias from a cascoded PMOS source of kit devices. The figures below are from
the CI run on a clean clone of commit c7b5145.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - G1
     - Gain 1 with 100 kOhm on sin: 50.7 deg of phase margin at fast_hot
       and 54.9 deg at tt, and 31.3 deg with 1 MOhm. At gain 1 the tail
       follows out, and the pair's gate capacitance to the tail (about
       355 fF on inp, cgs and cgb with the well on tail) returns the loop's
       signal into inp through the source resistance.
     - blocks stability in use
     - The pair is 2 x 4.8/3 a side, the old W/L at a third of the gate
       area, so gm1, the trim and the common-mode range stay put. An 18 um
       cap_cmim from inp to vss divides what the tail returns by about five
       for sources near 1 MOhm. The pair's flicker noise rises by 8 to
       9 nV/rtHz (noise stretch, already missed).
     - own rows phase_margin_source (gains 1 and 2, 100 kOhm, every
       corner): 60.5 deg at worst (fast_hot, gain 1); phase_margin_source_1meg (stretch): 62.6 deg at worst (fast_hot)
   * - G2
     - ibias at 0.9 uA: GBW 0.966 MHz at slow_hot. At 1.1 uA: gain margin
       9.61 dB at slow_cold with the ADC switch open. The ibias pin sat at
       0.791 V at slow_cold, leaving a microcontroller's cascoded source
       0.29 V of compliance at 1.08 V.
     - risks gbw and gain margin in use
     - The smaller pair gave margin back at both ends, spent on Cc
       (0.46 pF) and Rz (400 squares). The input's level shift is a PMOS
       with its gate on vss, so the pin sits one PMOS drop above vss, and
       wider mirror units and 1 um cascodes hold the bias margins from
       0.9 uA to 1.1 uA.
     - own rows gbw_ibias (1.081 MHz at worst, slow_hot, 0.9 uA), phase_margin_ibias (61.8 deg, fast_hot, gain 1, 0.9 uA),
       gain_margin_ibias (12.96 dB, slow_cold, gain 1, switch open, 1.1 uA), ibias_headroom (0.420 V, slow_cold, 1.1 uA),
       bias_cascode_margin_ibias (4.33 kT/q, fast_hot, 0.9 uA), trim_step_ibias and
       trim_span_ibias (step 0.404 mV to 0.479 mV, span at least 12.72 mV), every corner
   * - G3, F5
     - Trim code held at the one kept at 27 C, nominal die at tt: offset
       0.18 mV at -40 C, 0.54 mV at 27 C, 1.05 mV at 85 C. M4's drain sits
       at the second stage's gate level and M3's at the mirror's diode
       level, and ld2 - ld1 grew from 47 mV to 89 mV over temperature,
       because the second stage runs at eight times the mirror's current
       density and the rhigh drop under M3 falls as it warms.
     - risks offset in use
     - M3 and M4 are 0.8/2.5, near the second stage's current density, so
       ld1 follows ld2 (ld2 - ld1 is -1.4 mV, 10.7 mV and 22.9 mV at -40 C,
       27 C and 85 C). The datasheet states the drift and a re-enable rule.
     - own stretch rows drift_after_trim (nominal, tt): 0.178 mV and
       drift_after_trim_mismatch (20 seeds, tt): 0.453 mV at worst (seed 8)
   * - G4
     - The extraction holds one floating net along every rhigh and rppd
       strip (66 in the ladder, 16 in the core), tied to ground through
       1e15 Ohm, and the calibration testbench's operating point reached
       the transient fallback at slow_cold.
     - degrades (CI time)
     - The kit's Magic extraction gives every resistor body a node of its
       own, the kit's generator cell alone included, so no drawing avoids
       them. Their cost was the sparse solver's fill-in, and the
       whole-circuit testbenches now use KLU. They start from a supply ramp
       with en low, so the operating point needs no stepping, and their
       gain windows are cut to what settling needs.
     - calibration analysis time at tt: 153.6 s before (hand run), 74.6 s
       after (hand run) and 90.5 s in the CI run with eight runs at once;
       no stepping or fallback note in the 45 calibration runs
   * - G6
     - On a 20-seed draw outside the gated seeds, at slow_cold, one seed
       with a pre-trim offset of -0.04 mV ended calibration at +0.400 mV,
       a full step where the half-unit rounding leaves half a step, and
       the trim testbench gave a largest step error of 0.80 LSB (0.42 LSB
       on the gated seeds). The error grows with the square root of the
       units that change, so it is largest at code 32, where 32 units
       switched against 31.
     - degrades (offset against the plan's budget)
     - The two upper bits steer three equal segments of 16 units through a
       decoder inside the trim DAC, so no step sets more than 16 units
       against 15, and the core was redrawn with the segments in three
       ring blocks whose centroids the drawing script checks. Units of
       twice the area lowered the error further but raised the trim step
       above 0.5 mV at the hot corners, so the units stay 0.5/80.
     - own stretch rows trim_step_error (20 seeds, tt and slow_cold):
       0.377 LSB at worst (slow_cold, seed 15) and offset_rounded (same
       seeds, within 0.3 mV): 0.194 mV at worst (tt, seed 13), in the CI
       run on a clean clone of commit f23d19e; 0.495 LSB at slow_cold on
       the wider draw of seeds 21 to 40 (Design failures, "Trim steps
       uneven where the most significant units switch")
   * - G7
     - At 85 C the lowest output at gains 8 and 16 lies above 0.15 V; the
       documents stated 0.15 V at every corner.
     - degrades (stretch)
     - Ports and Signal range state it at 27 C and -40 C only.
     - pending row signal_range_hot

Drawing the bias and the comparator
-----------------------------------

Drawing the last two analog blocks brought up cases that no row had judged
before. Each is written up under Design failures.

- The first drawn comparator had a systematic offset of -12.5 mV at tt from
  unequal coupling of its mirrored nets, which no schematic run can show.
  The redrawn comparator is mirror-symmetric in its wiring as well as its
  devices, and its own row (comparator_resolution, at most 1 mV, every
  corner) reads 0.55 mV at worst on the extracted cell.
- The comparator testbench's ADC load leaks about 1.8 nA at fast_hot, which
  dropped 6.6 mV across the 3.6 MOhm source and moved the pins away from the
  intended level. The testbench now trims its source from an operating point
  and prints the pins' error (under 0.09 mV at every corner).
- At the default tolerances, decisions near the trip point depended on the
  direction of the sweep. This was the simulator's integration error, and
  the comparator testbench runs at reltol 1e-5 and vntol 1e-8.
- Magic's extraction renumbers the drawn bias block's devices, so the bias
  testbench reads its margins from copies of the measured devices outside
  the IP, set to the extracted nodes' voltages. The margins on the drawn bias
  are 4.66 kT/q at fast_hot and 4.33 kT/q at fast_hot with 0.9 uA.
- With the four blocks extracted, the phase margin at gain 1 fell from
  62.4 deg to 58.8 deg at fast_hot, and the gain margin at slow_cold with
  the ADC switch open rose from 14.4 dB to 18.0 dB (CI runs of commits
  c7b5145 and f23d19e). Every stability row still holds, the smallest
  being 57.1 deg with 100 kOhm on sin. The runs do not separate the
  redrawn core's trim units on the mirror nodes from the extracted
  comparator's load on out.
