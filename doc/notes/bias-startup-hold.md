# bias: start-up device stayed on

## What failed

In the first run of `bias_tb` at tt the beta multiplier settled at about 29 µA instead of 10 µA. The outputs scaled with it (ib_amp 28.9 µA, ib_vco 57.9 µA, ib_cmp 14.4 µA).

## Cause

The start-up node `st` sat at 0.67 V after the core had started, so MS1 kept pulling `pb` down and added its current to the core. MS3 holds `st` low with its gate on `nb`, which is only about 0.32 V because MN1 runs in weak inversion. At that gate voltage a 1u/0.13u device could not overcome the MS2 pull-up (0.15u/10u, gate on `enb`).

## Fix

- MS2 was lengthened to L = 40 µm, which keeps its pull-up current well under 1 µA.
- MS3 was widened to W = 8 µm.

`st` now settles at 11 mV at tt, and the core gives ib_amp 9.87 µA, ib_vco 19.7 µA and ib_cmp 4.93 µA. The start-up still fires from a 0 V supply ramp and after `en` returns (about 0.1 µs to 90 % of `iref_cp`).
