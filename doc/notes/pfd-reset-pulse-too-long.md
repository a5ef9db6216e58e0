# PFD reset pulse too long

## What failed

The first cut of `pfd` held both outputs high for 417 ps with aligned edges (schematic, `benches/pfd_tb.sp`, tt). The target is 150 to 300 ps.

## Cause

We had built the first NAND of the reset path with L = 0.5 um to add delay. The reset pull-down of each flop (0.5 um) and the pull-up that clears `qb` (1 um) were also weak against their loads, so every stage of the loop was slow.

## Fix

- The first NAND is now minimum length with a 1 um stack, and it takes `up` and `dn` from the output drivers instead of the internal nodes.
- The flop reset pull-down is 1 um and the `qb` pull-up 2 um.
- The NAND that merges `en` has a 2 um pull-up because it drives four reset gates.

The loop delay is now set by ordinary gate delays, with no long-channel stage. With aligned edges both outputs are now high for 241 ps (schematic, `benches/pfd_tb.sp`, tt).
