# Loop filter: precharge and R3 with slow devices at −40 °C

## What failed

At ss, 1.14 V, −40 °C with typical passives, the short form of `benches/loopfilter_tb.sp` (schematic, `make crossings`) gave:
- precharge from 0 V to tap 255 settled to 2.5 mV in 382 ns, against the plan's 300 ns and the sequencer's hold of 17 reference cycles (340 ns), so the loop can close before `vctrl` has reached its tap,
- R3 with its switch at 27.0 kΩ small-signal at mid-window, against 16.5 kΩ at tt and 17.1 kΩ at ss_hot.

The ladder stayed monotonic (largest step 2.86 mV) and precharge from the supply to tap 0 settled in 290 ns. With bcs passives at −40 °C the same precharge took 329 ns and R3 read 22.6 kΩ, and with ff devices and wcs passives at 1.26 V and −40 °C R3 read 22.7 kΩ.

## Cause

Not traced in detail. rhigh is about 15 % higher at −40 °C than at 27 °C, which accounts for R1 (12.1 kΩ) and part of R3. The rest of R3 is its transmission gate, which sits at mid-rail in weak inversion (note on the filter's iso switches), and with slow devices at −40 °C and 1.14 V both halves of the gate are further from conduction, so the switch adds about 10 kΩ in place of about 1.5 kΩ at tt. The precharge switches and the ladder's drivers slow down in the same way, which is the miss already pending at ss_hot (366 ns) made worse by the cold.

## Status

Not mended. Wider precharge switches and a wider R3 switch would both cost charge injection at the `iso` and `pre` edges, which the note on the filter's iso switches traded against, and a longer precharge hold is a change to the sequencer and to the relock time. The R3–C3 pole moves from about 17 to about 11 MHz, which we expect to cost a few degrees of phase margin at ss and −40 °C, but the model has not been run there. Both stand as pending.
