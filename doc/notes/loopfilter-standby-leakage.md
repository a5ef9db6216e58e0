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

This is open. The candidates are a shorter standby in the sequencer, a smaller PMOS that only serves the upper tap with a longer settling allowance, or a series pair whose middle node is held by a guard driven from the tap divider. Each one trades settling time against hold time, and the choice belongs with the standby requirement.
