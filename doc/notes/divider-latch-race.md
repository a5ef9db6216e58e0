# Divider: ratio latch racing the first cell

## What failed

In the first arrangement, the output of the first cell's end-of-cycle flip-flop was retimed by one more flip-flop on `vco_out`. That retimed signal both formed `div` and clocked the ratio latch. In the cycle model, every change of ratio gave a period that mixed old and new bits. For example, 8 followed by 15 counted 8, and 16 followed by 17 counted 16.

## Cause

The first cell makes its divide-by-3 decision on the same `vco_out` edge that launched the retimed `div`. The latch output changes only after that edge, so cell 1 used the previous `p0` while cells 2 to 4, which decide 1, 3 and 7 VCO periods later, used the new bits.

## Fix

- `div` is now taken from the first cell's end-of-cycle flip-flop through a buffer. That flip-flop is a TSPC stage clocked by `vco_out`, so the edge is already retimed and carries no ripple delay from the later cells.
- The latch now loads one VCO period before cell 1 decides. At 1.4 GHz this leaves about 400 ps of margin after the buffer and latch delay.
- `dac_pulse` comes from its own flip-flop. It is loaded from the same next-state term as the first cell, so it rises on the same edge as `div`.
- The first cell is a separate leaf (`div23_first`) that stores its state inverted. Its reset state is the one just before an output edge, which makes `div` rise on the first `vco_out` edge after `rst` falls.
