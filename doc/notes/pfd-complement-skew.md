# PFD complement skew

## What failed

The crossing of `dnb` came 62 ps after that of `dn`, and that of `upb` 32 ps after `up` (schematic, `benches/pfd_tb.sp`, tt). The pump steers its current with these pairs, so a skew of this size leaves both switches of a leg off or on for tens of picoseconds.

## Cause

Each channel makes its complement with an inverter on one side and an always-on pass gate on the other, so both sides have the same number of stages. The inverter side node `b` also carried the reset NAND inputs and, in the `dn` channel, the four clock gates of the lead sampler. That extra load delayed only one side.

## Fix

- The reset NAND and the lead sampler now hang on the output nets, where the 2 um drivers hide their load.
- `upb` carries the sampler data input, so its pull-down is 1.5 um against 1 um in the `dn` channel.

We also tried a 3 um pull-up on `dn` against the sampler clock load. It brought the `dn` skew to zero but made `dn` 14 ps wider than `up` with aligned edges, a static offset in the pump, so it was taken out.

After the fix the crossing of `upb` comes 8 to 10 ps after `up`, and that of `dnb` 5 ps before to 3 ps after `dn`, over offsets from -2 ns to 2 ns (schematic, `benches/pfd_tb.sp`, tt). The `up` skew is still larger than we want and is open.
