# Chargesense: a wrong decision at ss_hot's top band

## What failed

In the `.ci/run` at 613f34d the chargesense bench stopped at ss_hot with "a case has no decision time". In the top band's case (ratio 17 at 1166.1 MHz) the second sample carried +2.35 mV on `vcp` and the comparator kept `residue` low, so that sample was wrong and the next one, which expected a low `residue`, had nothing to change. The case near 500 MHz decided every sample right in 2.72 to 2.80 ns. The bench therefore gave no decision time for the top case, and the four comparator rows had no value at ss_hot. tt and ff_cold met every row.

## What we ran

All runs are the bench's top case at ss_hot with the top frequency given by hand (1166.1 MHz), schematic. The bench drives `az`, `iso` and the strobe from PWL sources through kit buffers, so the divider and the ring only set its top frequency, and with the frequency given only the filter, the comparator, the bias and the deck itself can move the result. Between 59fa30e and 613f34d the comparator and the bias did not change. The filter gained its weak holder and the deck gained the `.ic` that starts the filter at mid-window.

| Tree | `vcp` in the run | Second sample of the top case |
|---|---|---|
| 59fa30e | 0.99 V, from the operating point | +2.53 mV, right in 2.72 ns |
| 59fa30e, with the `.ic` at mid-window | 0.57 V | +2.36 mV, wrong |
| 6dacad9, with the holder's switch to the R1–C1 node taken out (earlier run) | 0.57 V | +2.36 mV, wrong |
| 21210f7 | 0.57 V | +2.35 mV, wrong |
| 21210f7 with the keeper (49d9618) | 0.57 V | +2.53 mV, right in 2.72 ns |

The filter at 59fa30e had no holder, and at 125 °C the leakage of its switches held `vcp` at 0.99 V against the bench's 1 GΩ anchor, outside the control window. The `.ic` alone turns the decision at 59fa30e, so the holder and the divider are not the cause.

## Cause

The comparator's coupling node `vs` (between the input switch and CC1) floats while the input switch is open between samples. The bench starts from the operating point, where `vs` sits at 1.03 V at ss_hot, and a long gap between samples leaves it there too. When `az` closes the input switch, `vs` steps to `vcp` and CC1 carries the step onto the first stage's input `g1`. The zero switch must absorb it within `az`, which lasts two ring periods, 1.72 ns at the top band. The zero loop settles with a time constant of about 1 ns at ss_hot, so it does not.

In the top case with `vcp` at 0.57 V, `g1` ended `az` at 370.8, 469.6, 495.6 and 504.6 mV on the four samples against its zero of 504.4 mV, and `vs` started the four samples 466, 117, 33 and −2 mV away from `vcp`. The error that `az` left on `g1` at the second sample outweighed that sample's +2.35 mV and made it wrong. The case near 500 MHz, with 4 ns of `az`, had settled from its second sample on. At 59fa30e `vs` started 60 mV from `vcp` (1.05 against 0.99 V), and `g1` ended the second sample's `az` within 0.2 mV of its zero, so the decisions were right. The crossings note on the comparator's decisions at slow and cold corners suspects the same lack of settling in `az`.

## Fix

A keeper RK, rhigh 0.5 µm wide and 34 µm long with nine bends (about 1 MΩ at tt), now ties `vs` to `vcp`. With CC1 this gives a time constant of about 65 ns at tt, so `vs` follows the mean of `vcp` between samples and lets the pump-sized bumps pass. The input switch shorts it from `az` to the decision. It draws no DC current.

With the keeper, `vs` starts each `az` within 8 mV of `vcp` in the top case, and `g1` ends `az` within 1.8 mV of its zero (run at 49d9618, schematic). Every decision in both cases was right at ss_hot with the nominal charge at 2 mV and, in copies of the cases run by hand with the bench's `SIGNAL` changed, at 0.5 mV (signals ±1.26 to ±1.44 mV at the top band and ±0.83 to ±0.96 mV near 500 MHz) and at zero, where only the bumps' remainder is left (+0.84 and −1.02 mV at the top band). The threshold at the top band's timing therefore lies between −1.02 and +0.84 mV, where the second sample had needed more than +2.35 mV before.

| Bench `chargesense`, `signoff sim` at 49d9618, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring's top band | 1645.7 MHz | 1166.1 MHz | 2288.5 MHz |
| Decision after the strobe falls, latest (`decision_ns`) | 1.609 ns | 2.795 ns | 1.000 ns |
| Margin to the read at E+3 (`margin_ns`) | 15.4 ns | 21.2 ns | 11.24 ns |
| Margin to the next edge's pulse (`pulse_margin_ns`) | 2.141 ns | 0.955 ns | 2.75 ns |
| Wrong decisions, of eight | 0 | 0 | 0 |
| Hold errors, of eight | 0 | 0 | 0 |
| Power between samples, with `ib_cmp` | 88.8 µW | 71.5 µW | 143.2 µW |
| CPU of the bench, with its ring run | 247 s | 218 s | 234 s |

The decision times and the power lie within 0.02 ns and 0.1 µW of those in the comparator's design note (e7f0b18), and every row of the bench is met at the three corners.
