# Loop: phase margin under 55° at ss, 1.14 V, −40 °C

## What failed

The model bench judged bandwidth and phase margin only at tt, ss_hot and ff_cold. Bench `model_loop` (`benches/model_bench.py --loop-only`) now measures the ring table, the pump, the filter with the ring's input and the tap ladder at both temperature ends of each corner and gives the sampled loop's bandwidth and margin. At ss, 1.14 V, −40 °C with slow passives the margin was 52.99, 52.91 and 50.65° at 500, 730 and 960 MHz against 55° (`signoff sim` of bench `model_loop`, extracted `cpdac`, schematic others). The tt and ff ends gave 56.32 to 58.85°.

## Cause

There R3 with its switch reads 31.2 kΩ (rhigh is at its highest cold with slow passives) and C3 with the ring's input 0.80 pF, so the third pole sat at 6.4 MHz, about three times the crossover. The ring's input is mostly M1's gate, which grew to 120 µm when the starving chain's current went up, and it adds 0.22 to 0.26 pF to the 0.50 pF of the MIM (the filter's C3 fitted with and without the ring, `model.blocks.ring_input`).

## Fix

C3 is 11.2 µm square (0.19 pF) instead of 18.2 µm, so with the ring's input it is 0.41 to 0.47 pF over the six ends, and the third pole sits at 11 MHz or more at ss, −40 °C. In `signoff sim` of bench `model_loop` the margin is 56.32 to 61.71° and the bandwidth 1.79 to 2.42 MHz at the six ends. In `signoff sim` of bench `model` at tt, ss_hot and ff_cold the margin is 60.96 to 61.83° and the jitter 12.44, 11.76 and 12.68 ps at the worst output, against 12.52, 11.87 and 12.08 ps with the larger C3.

A trial with the model's parameters of ss, −40 °C shows the other ways it could go: R3 at half its value alone gives 55.6° at 960 MHz, and C3 at 0.6 of its value 55.9°.
