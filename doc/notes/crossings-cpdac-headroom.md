# Pump: replica and upper headroom at 1.14 V and 125 °C

## What we saw

`benches/cpdac_tb.sp` (schematic, whole deck, `make crossings`) gave the pump and DAC working at every crossing, with untrimmed DAC gain errors of −1.9 to +10.7 %, well inside the trim's ±25 %. At the top of the control window (VDD/2 + 0.225 V) the replica buffer's output `vrep` fell behind `vcp`, most at 1.14 V and 125 °C:

| Case | `vrep` − `vcp` at the window's top | UP current at VDD − 0.3 V, code 63 | UP current at code 32 |
|---|---|---|---|
| tt | −22 mV | −3.8 % | 50.9 µA |
| ff, 1.14 V, 125 °C | −51 mV | −8.0 % | 61.5 µA |
| ss, 1.14 V, 125 °C, bcs | −81 mV | −11.3 % | 67.3 µA |
| ff, 1.26 V, 125 °C, wcs | −27 mV | −6.0 % | 57.0 µA |

## Cause

Not traced. At 125 °C rhigh is about 22 % lower than at 27 °C, and bcs lowers it by 25 % more, so the pump reference k·VDD/R_ref and every pump current at a given code rise, while 1.14 V leaves the least room above `vcp`. We expect that the UP mirror and the replica buffer's output stage then run short of their saturation voltage at the top of the window. The architecture asks that the replica follow `vcp` over the whole window and gives 0.3 V of headroom at each rail, but sets no number for either, so these are not counted as misses.

## Status

Not changed. The loop's gain measurement sets `icp` from Kvco, and at ss, 1.14 V, 125 °C, bcs the ring's gain near 960 MHz is its lowest (233 MHz/V), which asks for the highest code. A replica error of 81 mV leaves the idle branch's node away from `vcp`, which adds charge sharing at each switch. The case is listed as pending until a limit is set and the loop is run there.
