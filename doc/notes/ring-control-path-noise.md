# Ring: control-path noise left out of the jitter

## What failed

The model's ring term was the stages' own noise: each stage node's current noise at a bias point of the cycle, weighted by the node's impulse sensitivity, and added in power over the three stages. It read the white level at the ring's frequency and the flicker from 1 to 10 kHz. The starving lines `vbn` and `vbp`, which every stage shares, carry the noise of the V-to-I converter, the fixed-current amplifier and the mirrors from baseband to several MHz, and little at the ring's frequency. That noise moves the three stages together, so it adds in amplitude over them, and the model counted it neither at the offsets that matter nor coherently.

The model bench now measures it (`model.blocks.control_noise`): the ring's frequency per volt on each starving line from free-running runs with the line shifted by 2 mV, and a `.noise` of the opened ring held still whose output sums the lines by those sensitivities in noiseless controlled sources. Its output is the whole ring's frequency noise; its low-frequency gain from `vctrl` must come within 25 % of the ring table's Kvco. On the ring of ddd8892, by hand with the block parameters of the `.ci/run` at 65269c9 (schematic `vco`), the control path was 195 nV/√Hz at 1 MHz referred to `vctrl` at tt and 222 nV/√Hz at ss_hot, and gave 16.73 and 15.42 ps at 500 MHz. With it the model's jitter was 19.24 and 17.66 ps against 15 ps.

The same bench now measures each DAC cell's charge alone. At tt (extracted `cpdac`) the 1-LSB cell delivers 1.31 LSB sinking and 0.57 LSB sourcing with the 2 ns pulses of 960 MHz, and 1.19 and 0.79 LSB with the 4 ns pulses of 500 MHz, so part of its error is a switching charge that does not grow with the pulse. The unary cells deliver 7.76 to 8.45 LSB. The binary cells are not rotated, so their error is not shaped; through the bit-exact logic it added 3.5 ps at 500 MHz at tt. The model had taken every cell as exact.

## Cause

The V-to-I converter (M1 with RV) and the fixed current (MF with RF, set by the amplifier MA to MLB against MVT's Vgs) met in the PMOS diode MPD at 79 µA. MP2 copied twice that into the NMOS diode MND (`vbn`), and MN3 copied it again into MPD2 (`vbp`). Every device of that chain adds a current noise of 4kTγ·gm against a current that is small next to the stages' 355 µA, so its relative noise, which is the ring's relative frequency noise, was large. In the `.noise` breakdown at tt and 3 MHz, MPD gave 30 % of the frequency noise, MP2 15 %, MND 12 %, the amplifier's four devices 33 % (2.4 µA a side) and MVT 3 %. The P diode's overdrive cannot grow, because M1 already sits near the edge of saturation at the top of the window (0.1 V across it at ss_hot).

## Fix

The chain runs at about seven times its current and the amplifier at eight times its tail. RV and RF are an eighth of their length and M1 four times its width; MPD carries about 560 µA at tt, MP2 copies it one to one into MND, MN3 copies half of that to MPD2, and the stages' mirrors take 9/16 and 9/8, so the stages' currents and the tuning fraction stay as they were. The amplifier's pair is 40 µm wide in weak inversion with long loads, and CC and CKO grow tenfold, keeping their ratio for the wake. MVT and RT run at four times their current. M1 grew only fourfold because its gate loads `vctrl`: at eight times the width the filter's C3 with the ring's input rose from 0.57 to 0.94 pF and the phase margin fell to 54.6° at ss_hot (`signoff sim` of bench `model` on that form, a failed attempt). The ring draws about 0.6 mA more.

In `signoff sim` of bench `model` at every corner on the mended ring (schematic `vco`, extracted `cpdac`, the runs the commit of the fix names), the control path is 89, 103 and 79 nV/√Hz at 1 MHz referred to `vctrl` at the 500 MHz bands of tt, ss_hot and ff_cold, and gives 8.88, 7.22 and 8.16 ps at 500 MHz. The jitter is 12.52, 11.87 and 12.08 ps at the worst output, against 15 ps, with the cells' error at 2.82 to 4.24 ps. Bandwidth (1.815 to 2.37 MHz), phase margin (57.01 to 58.62°), relock (0.92 to 1.40 µs) and the step (8.2 to 8.7 µs) hold. The ring with its control path, 9.40 to 10.54 ps, still misses the 7.6 ps of the ring's line of the plan's jitter budget (row `ring_jitter`); the next halving of the chain's noise would take another 1.5 mA.

The wake is slower: the ring comes within 0.02 % of its frequency about 45 ns after `en` in band 63 at tt and -40 °C, against 13.5 ns before, because the larger M1 couples `vctrl` down by about 10 mV on wake, which returns through the filter's R3. The vco bench's wake run of band 63 now lasts 110 ns, as band 0's does.

## Found after the fix

- The slower start broke the benches that read the ring early. The chargesense bench's top-band run, which reads the divider bench's window from 8 ns, saw the ring move from 1606.1 to 1583 MHz and failed at tt (`signoff sim chargesense` at 56d6d73). The divider's window now opens at 30 ns, the vco bench's first band at 50 ns, and the loop bench's ring gain runs, whose `vctrl` is held, at 20 ns (f2b3829).
- The planted DAC sign fault stopped the model bench instead of failing its jitter row, because the cell run refused cells of the wrong sign (`.ci/run` at f2b3829). A polarity whose cells share one sign is now kept (13dbaa8).
- `step_agreement` missed at ff_cold in the same run (43.08 %, pump code 15 from a ring gain of 493 MHz/V at 960 MHz). Not traced; it stands in `signoff/pending`.
