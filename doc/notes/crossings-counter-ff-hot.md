# Cycle counter: high bits change on their own with fast devices at 125 °C

## What failed

At ff, 1.26 V, 125 °C with wcs passives, one 150 ns window of `benches/divider_count_tb.sp` at 2.5 GHz (short form, schematic, `make crossings`) read 887 where 375 edges came, an error of 512, and 30 ns after the window closed the count had moved by 2048 more. Bits 9 and 11 had changed while nothing clocked them. The vco bench's speed check at the same crossing counts only about 35 edges in 16 ns and reads them 4 ns later, and it found no error.

## Cause

Not traced. The upper bits of the TSPC ripple counter are clocked hundreds of nanoseconds apart, and a TSPC stage holds its state on floating nodes between clock edges. We expect that leakage at ff and 125 °C moves one of those nodes far enough to flip a bit. The divider's failure at ff and 125 °C (note on the divider at ff and 125 °C) may come from the same kind of node.

## Status

Not mended. The band search and the gain measurement count over 16 to 64 reference cycles, so at ff and 125 °C they would read wrong counts. The other five crossings were not run in the short form's final shape. Listed as pending.
