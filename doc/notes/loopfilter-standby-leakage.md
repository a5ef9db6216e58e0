# Loop filter standby leakage

## What failed

In standby at 125 C the filter sources current into `vcp` and `vctrl`, so `vctrl` drifts up. The leakage run of `benches/loopfilter_tb.sp` (schematic, vcp held at 0.375, 0.6 and 0.825 V) gives:

| Models at 125 C | Leakage (nA) | Drift (mV/ms) |
|---|---|---|
| mos_tt | 1.0 to 2.2 | 18 to 39 |
| mos_ss | 0.8 to 1.9 | 15 to 34 |
| mos_ff | 10.3 to 13.9 | 185 to 250 |

A 1 ms standby at the fast corner would lose the control window.

## Cause

The leakage comes from the PMOS half of the n1 pass gate. With its gate at vdd and its drain near mid-rail, a 20 um device leaks 1.3 nA at 125 C, against 9 pA for the NMOS half. An NMOS-only switch cannot be used because at the upper tap its on resistance is 3.9 kOhm at tt and 12 kOhm at ss_hot, far too slow for the 300 ns settling.

## Status

The tap ladder closed this. Standby now keeps `pre` high, so the ladder holds the filter at the stored tap and the leakage only moves `vctrl` by its product with the ladder's source resistance. With `pre` low, as in closed-loop operation, the pass devices reach the ladder through nodes of their own that are pulled to the rails, and the PMOS pass devices are smaller. The figures are in the note on the tap ladder.

The ladder at 0.7 mA through standby saved no power, so standby now runs on a weak copy of the ladder with `pre` low (note Loop filter standby holder). The leakage then moves the held tap by its product with the holder's 42 to 63 kOhm, about 0.15 mV at ff, 125 °C.
