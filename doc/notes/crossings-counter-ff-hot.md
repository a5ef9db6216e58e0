# Cycle counter: high bits change on their own with fast devices at 125 °C

## What failed

At ff, 1.26 V, 125 °C with wcs passives, one 150 ns window of `benches/divider_count_tb.sp` at 2.5 GHz (short form, schematic, `make crossings`) read 887 where 375 edges came, an error of 512, and 30 ns after the window closed the count had moved by 2048 more. Bits 9 and 11 had changed while nothing clocked them. The vco bench's speed check at the same crossing counts only about 35 edges in 16 ns and reads them 4 ns later, and it found no error.

## Cause

Not traced. The upper bits of the TSPC ripple counter are clocked hundreds of nanoseconds apart, and a TSPC stage holds its state on floating nodes between clock edges. We expect that leakage at ff and 125 °C moves one of those nodes far enough to flip a bit. The divider's failure at ff and 125 °C (note on the divider at ff and 125 °C) may come from the same kind of node.

## Run at the top band and the traced node

We reran the deck by hand at ff, 1.26 V, 125 °C with bcs passives (the ff_cold corner at its hot end), on a 2523 MHz clock, 1.10 times the ring's top band there (a copy of `benches/divider_count_tb.sp` with the corner, the supply and the frequency changed, schematic). The 150 ns window read 891 where 379 edges came, an error of 512 again, and the count moved by 2048 within 30 ns after the window. A 640 ns window, the length of the overspeed count, was started and stopped unfinished.

A single `tspc_dff` wired as a toggle stage, as in the counter, with its clock from `sg13g2_buf_1` and an inverter on `q` (ff, 1.26 V, 125 °C, by hand, schematic), shows the node:

- With 100 ns clock phases, `q` changed in three clock-high phases with no clock edge, 83 to 88 ns after the edge. `n2` is left floating high in a clock-high phase whose `n1` is low, and it drooped to 0.67 V, which turned the output stage. This is the droop of `n2F` in `div23` (note Divider: second-stage droop at ff, 125 °C).
- A 0.15 µm keeper on `n2` gated by `q`, as `MPKF` in `div23`, removed those flips at 100 ns phases. With 400 ns phases, as bit 11 sees at 2.5 GHz, the stage still flipped twice, 270 ns into a clock-high phase. There `n2` had been discharged at the edge, and once the toggled `d` pulled `n1` low it floated, rose by leakage to 0.61 V and turned `q` low.

## Status

Not mended. The band search and the gain measurement count over 16 to 64 reference cycles, so at ff and 125 °C they would read wrong counts. With the loop closed the overspeed check counts over 32 cycles, and at 960 MHz it expects 614. A flip of bit 9 reads 1126, above LOCK.overspeed (800), so the check would open a locked loop and search again. A keeper alone does not hold the slow stages. Static flip-flops of the kit for the upper bits, which toggle at a sixteenth of the ring frequency or less, would. The counter then needs its bench rerun at the three signed-off corners and both temperature ends. The other five crossings were not run in the short form's final shape. Listed as pending.
