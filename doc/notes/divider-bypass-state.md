# Divider: state of the bypassed fourth cell

## What failed

At ratios 8 to 15 the fourth 2/3 cell is bypassed (its modulus input to the third cell is forced active) but it is still clocked once per output period. When a ratio of 16 or more followed a run of bypassed periods, the first full period came out 8 VCO cycles short whenever the fourth cell had been left half way through its own cycle. The sequence 15, 16 and the sequence 15, 15, 16 fail on different histories, so a bench that crosses 15/16 only once can miss it.

We found this on a cycle-level model of the flip-flop equations before the transistor runs. Without any hold, a test sequence of 32 ratios gave 3 wrong periods. All of them were at a 15 to 16 crossing.

## Cause

The fourth cell's state at the output edge where `p4` rises depends on how many bypassed periods came before it. A first attempt held the cell with clkout high and modout low. That is the state the other cells have one VCO period before an output edge, not at the edge itself, and it made every crossing 8 cycles short.

## Fix

- While the latched `p4` is low, `hold4` drives the fourth cell's reset. The reset forces clkout = 0 and modout = 1.
- This is the state in which every cell sits just after an output edge, for every ratio from 8 to 31. We checked this on the model.
- `hold4` is the NAND of `rst_n` and the latched `p4`, so `rst` holds the cell too.

Over 200 random sequences of 40 ratios each, the model with this hold counts every period right. The transistor bench `benches/divider_tb.sp` runs a sequence that crosses 15 to 16 after one, two, three and four bypassed periods.
