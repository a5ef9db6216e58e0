# Divider: wrong ratios with fast devices at 125 °C

## What failed

At both crossings with ff devices at 125 °C (1.14 V with typical passives, 1.26 V with wcs passives) the short form of `benches/divider_tb.sp` at 1.40 GHz counted 5 of 12 periods wrong, the same 5 at both supplies (schematic, `make crossings`):

| Period | Ratio after | Asked | Counted |
|---|---|---|---|
| 3 | 16 | 17 | 9 |
| 5 | 21 | 22 | 14 |
| 8 | 15 | 16 | 15 |
| 9 | 16 | 15 | 16 |
| 11 | 15, 15 | 16 | 15 |

The second marked sample cycle then came 14 periods late, so 6 sample-cycle edges were wrong. The same deck passed at ss, 1.14 V at −40 and 125 °C (typical and bcs passives) and at ff, 1.26 V, −40 °C, wcs. The ring's top band at these crossings is 1.83 and 1.98 GHz, so a 1.40 GHz clock is well within the speed that the vco bench's check passes there (ratio 11 at 2.04 and 2.22 GHz).

## What it is not

- Not the bench's ratio timing. The crossing copies delay `p` and `sample` by 0.3 ns. A rerun at ff, 1.14 V, 125 °C with that delay at 0 (`build/crossings/diag/`, 407 CPU s) counted the same five periods wrong.
- Not the ratio latch's output alone. A single `tspc_dff` with its clock held low for 30 ns at ff, 1.14 V, 125 °C kept a stored 1 at 1.14 V and a stored 0 at 0 V.

## Cause

Not traced. Every wrong period involves the fourth cell and its range extension: a ratio of 16 or more that follows another lost 8 periods, and a change across 15/16 took the previous period's count. Only ff at 125 °C fails, whatever the supply, which points at leakage of a dynamic TSPC node that is held for many VCO periods, such as the fourth cell's state while it is held or between its decisions. The pending entry `divider_top_band` (4 of 7 periods wrong at ratio 19 on 2.3 GHz at ff, 1.26 V, 125 °C, bcs) may be this fault and not a speed limit.

## Status

Not mended. The loop at 960 MHz divides by 17 to 22, so at ff and 125 °C it would take wrong ratios. The fix needs the failing node found, and then the divider bench rerun at the three signed-off corners and the vco and loop benches, which holds it. The failure is listed as pending.
