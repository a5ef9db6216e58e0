# dacdrv: gating opened before the code had settled

## What failed

In `cpdac_tb` at tt, a source pulse of 8 LSB that followed a sink pulse delivered 1.0 fC instead of about 14 fC. The 39 LSB source pulse later in the same run was close to its target.

## Cause

`dac_pulse` and `div` rise together, and the first cut delayed `dac_pulse` by only three inverters, so the gate was open less than 200 ps after `div`. The sign flip-flop needs about 150 ps after `div` to flip `sb`, and the sign inverter then took another 150 ps to flip `sp` because it drove seven 2 µm gates from a 1 µm device. The gate therefore opened with the previous sign and began to charge `snk0`. When the sign changed, `snk0` was left floating near 0.96 V, because the outputs are dynamic while the pulse is high. Sink cell 0 then ran against source cell 0 for the whole pulse.

## Fix

- The pulse path now has five inverters, two of them with L = 0.5 µm, so the gating opens about 400 ps after `div`.
- The sign inverter was widened to 3u/1.5u.

At tt the selected output now rises only after `sp` and `sb` have settled. `cpdac_tb` at tt now gives +3.7 % and +2.2 % source gain error for 8 and 39 LSB.

## Still open

An unselected output floats low during the pulse, and a partly charged output is not restored until the pulse ends. A weak keeper or a static gate would remove this hazard at a cost of 14 to 28 devices.
