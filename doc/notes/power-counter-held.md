# Power row: cycle counter held in the loop bench

## What we found

The loop bench's transistor run ties the core's `win` low and `clr` high, so the ring cycle counter stands still and the `power` row (2.03 mW at tt, `.ci/run` at 6cc9d32) carries none of its switching. With the loop closed the logic does not hold the counter. The sequencer counts the ring over 32 reference cycles again and again for its overspeed check, so `win` is high for almost every cycle.

## Measurement

`benches/power.py --corner tt` (56bcc19, extracted `cpdac`, schematic others) runs the same transistor deck for three reference cycles with a supply source for each block and the counter released with the loop. Averaged over the last two cycles the counter drew 84 µW and the whole core 1.99 mW. The other blocks' figures are in the datasheet under Power.

## Fix

None in the loop bench yet, because its transistor run would then differ from the run that the CPU budget was set on. The row misses about 4 % of the core's power, far inside its 22 mW limit, so it stands in `signoff/pending` until the loop bench drives `win` and `clr` as the logic does.
