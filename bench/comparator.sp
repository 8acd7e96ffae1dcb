Schwa comparator alone: smallest input decided in both senses, and kickback on inp

.include $ROOT/bench/adc_load.inc

* SOURCE RESISTANCE OF INP
* inp is the op-amp's open-loop output during calibration. Its source
* resistance is the second stage's output resistance with the ladder in
* parallel, a2 / gm2 from the model testbench's reading of the extracted
* core's operating point (signoff sim signoff/schwa.toml model, commit
* b949192): 2.58 MOhm at tt, 3.56 at slow_cold, 2.55 at slow_hot, 1.92 at
* fast_hot and 2.31 at fast_hot_slow_passives. The largest is used at every
* corner, because it gives the largest kickback and the slowest recovery.
.param r_source = 3.6meg

* The levels differ by 50 uV on nodes near 0.4 V, about 1e-4 of their
* value, and at the default tolerances the integration error decided the
* smaller levels either way, depending on the last decision.
.option reltol=1e-5 vntol=1e-8

* SUPPLY AND COMMON MODE
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 200

* INPUT LEVELS
* One decision every 60 us, levels from 1.5 mV down to 0.05 mV, each
* followed by its opposite, so an output that fails to change reads wrong.
* inp settles through r_source and the ADC load (about 7 us) for 48 us
* before each strobe.
Vlevel in_source vcm_source PWL(0 1.5m 60u 1.5m 60.1u -1.5m 120u -1.5m 120.1u 1.25m
+ 180u 1.25m 180.1u -1.25m 240u -1.25m 240.1u 1m 300u 1m 300.1u -1m 360u -1m 360.1u 0.95m
+ 420u 0.95m 420.1u -0.95m 480u -0.95m 480.1u 0.9m 540u 0.9m 540.1u -0.9m
+ 600u -0.9m 600.1u 0.85m 660u 0.85m 660.1u -0.85m 720u -0.85m 720.1u 0.8m
+ 780u 0.8m 780.1u -0.8m 840u -0.8m 840.1u 0.75m 900u 0.75m 900.1u -0.75m
+ 960u -0.75m 960.1u 0.7m 1020u 0.7m 1020.1u -0.7m 1080u -0.7m 1080.1u 0.65m
+ 1140u 0.65m 1140.1u -0.65m 1200u -0.65m 1200.1u 0.6m 1260u 0.6m 1260.1u -0.6m
+ 1320u -0.6m 1320.1u 0.55m 1380u 0.55m 1380.1u -0.55m 1440u -0.55m 1440.1u 0.5m
+ 1500u 0.5m 1500.1u -0.5m 1560u -0.5m 1560.1u 0.45m 1620u 0.45m 1620.1u -0.45m
+ 1680u -0.45m 1680.1u 0.4m 1740u 0.4m 1740.1u -0.4m 1800u -0.4m 1800.1u 0.35m
+ 1860u 0.35m 1860.1u -0.35m 1920u -0.35m 1920.1u 0.3m 1980u 0.3m 1980.1u -0.3m
+ 2040u -0.3m 2040.1u 0.25m 2100u 0.25m 2100.1u -0.25m 2160u -0.25m 2160.1u 0.2m
+ 2220u 0.2m 2220.1u -0.2m 2280u -0.2m 2280.1u 0.15m 2340u 0.15m 2340.1u -0.15m
+ 2400u -0.15m 2400.1u 0.1m 2460u 0.1m 2460.1u -0.1m 2520u -0.1m 2520.1u 0.05m
+ 2580u 0.05m 2580.1u -0.05m)
* The ADC load's junctions and off discharge switch leak up to about 2 nA
* at fast_hot, which drops several mV across r_source. In the amplifier the
* integrating second stage absorbs that current, so Vtrim is set from an
* operating point to put the pins at the intended level instead.
Vtrim in_source in_trimmed 0
Rsource in_trimmed inp {r_source}
Xadc inp vdd 0 schwa_adc_load

* STROBE
* The logic's strobe reaches the comparator through a kit buffer, high for
* one 10 us clock period at the end of each slot.
Vstrobe strobe_source 0 PULSE(0 {vdd} 48u 10n 10n 9.99u 60u)
Rstrobe strobe_source strobe 1k
Xstrobe clk strobe vdd 0 sg13g2_buf_1

* COMPARATOR AND THE LOGIC'S INPUT
Xdut vdd 0 inp vcm clk q schwa_comparator
Xload q_load q vdd 0 sg13g2_buf_1

.control
* SOURCE TRIM
* The operating point holds the first level, 1.5 mV, with the comparator
* in reset as it is before every strobe.
op
let offset = v(inp) - v(vcm) - 1.5m
set trimmed = 0
if abs(offset) lt 50m
  alter vtrim dc = $&offset
  set trimmed = 1
end

save v(inp) v(vcm) v(in_source) v(q) v(vdd)
tran 50n 2.64m 0 0.1u
linearize v(inp) v(vcm) v(in_source) v(q) v(vdd)

* DECISIONS
* q is read 0.5 us before each strobe ends, where the logic samples it.
let slot = 60u
let step = 50n
compose magnitudes values 1.5 1.25 1 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15 0.1 0.05
let count = length(magnitudes)
let half = v(vdd)[0] / 2
let complete = time[length(time) - 1] gt 2 * count * slot - 1u
let correct = vector(count)
let kick = 0
let pin_error = 0
let k = 0
while k lt 2 * count
  let sense = 1 - 2 * (k - 2 * floor(k / 2))
  let sample = floor((k * slot + 57.5u) / step)
  let high = v(q)[sample] gt half
  let right = (sense gt 0 and high) or (sense lt 0 and not high)
  let m = floor(k / 2)

* pins against the intended level, 0.5 us before the strobe
  let before = floor((k * slot + 47.5u) / step)
  let pins = v(inp)[before] - v(vcm)[before]
  let miss = abs(pins - sense * magnitudes[m] * 1m)
  if miss gt pin_error
    let pin_error = miss
  end
  let right = right and (sense * pins gt 0)
  if k - 2 * m eq 0
    let correct[m] = right
  else
    let correct[m] = correct[m] and right
  end

* kickback: inp's excursion from its level just before the strobe, to 2 us
* after the strobe ends
  let first = floor((k * slot + 47.9u) / step)
  let last = floor((k * slot + 60u) / step) - 1
  let window = v(inp)[first,last] - v(inp)[first]
  let excursion = vecmax(abs(window))
  if excursion gt kick
    let kick = excursion
  end
  let k = k + 1
end

* FIGURES
* The smallest magnitude with every magnitude from it up decided right in
* both senses. A failed or short run, or a miss at 1.5 mV, gives 99 mV.
let resolution_mv = 99
let wrong = 2 * count
if complete and $trimmed
  let wrong = count - mean(correct) * count
  let m = 0
  while m lt count
    if correct[m] eq 0
      break
    end
    let resolution_mv = magnitudes[m]
    let m = m + 1
  end
  let kickback_mv = kick * 1e3
  let pin_error_mv = pin_error * 1e3
else
  let kickback_mv = 99
  let pin_error_mv = 99
end
echo "resolution_mv = $&resolution_mv"
echo "kickback_mv = $&kickback_mv"
echo "magnitudes_wrong = $&wrong"
echo "pin_error_mv = $&pin_error_mv"
.endc
.end
