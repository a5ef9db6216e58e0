# vco bench: bands measured before they settled

## What failed

The vco bench steps the band code through the measured bands in one transient for each control voltage. It used to take a band's frequency from 1 ns after the switch, over about three periods of the slowest corner's ring. We found that a band switch disturbs the ring for longer than that, and that the ring's loads make a pattern of about ±0.1 % that repeats every three periods. Each window read a different mix of the two, depending on where the switch and the pattern fell. In the previous bench's ff_cold run at -40 °C and the lowest control voltage, the first periods of band 32 after its switch were 1376, 1406 and 1414 ps, against about 1414 ps settled. The Kvco spread takes small differences of these frequencies, so it moved the most.

A long-dwell run (tt, -40 °C, vctrl = 0.6 V, 24 periods a band, schematic) shows the size of the disturbance. Averaged over groups of three periods, the frequency after a switch was off by:

| Periods after the switch | 0 to 3 | 3 to 6 | 6 to 9 | 9 to 12 |
|---|---|---|---|---|
| Band 32, from band 31 | +1.0 % | +0.08 % | +0.03 % | +0.01 % |
| Band 48, from band 47 | +0.8 % | +0.07 % | +0.02 % | +0.004 % |
| Band 61, from band 48 | +0.06 % | +0.09 % | +0.02 % | +0.005 % |

The same run shows the start-up tail of the first band of a run. Band 0 is within 0.003 % of its final frequency from 14 ns on. Band 47 is 0.2 % fast at 8 ns and within 0.012 % from 19 ns on.

## Fix

- Each band waits six of its own periods after the switch edge, plus 0.3 ns for the band buffer. Its frequency is then taken over the largest whole multiple of three periods in its window, ending at the window's last rising edge. The bench fails if a window opens fewer than six measured periods after its switch.
- The schedule needs an upper bound on each band's period. At the lowest control voltage the slow bands take the period of a ring slower than any corner (band 63 at 650 MHz, 3.4 % more period a code). The fast bands take a line through the slow bands' measured periods, with 30 % margin because the line undershoots the fast end. Every higher control voltage takes the periods measured at the one below, since the frequency rises with vctrl.
- Bands 0 to 39 and bands 40 to 63 run as separate transients. Each is stepped 50 times a period of its own fastest band, expected at 1.2 times the one below, or at 0.8 GHz for the slow bands at the lowest voltage. A band that comes out faster than that is run again with a finer step. The single transient before gave the top band at ff_cold about 40 steps a period.
- The first band of each transient is measured from the start-up with no switch before it, from 15 ns in the slow transient and 20 ns in the fast one.

## Figures

Before is the previous bench under `signoff sim signoff/runtilesynth.toml vco` at each corner. After is the same command with the fix, run one corner at a time. Both are schematic. Each cell gives fmin and fmax (MHz), then the smallest overlap and the Kvco spread (%).

| Case | Before | After | CPU s after |
|---|---|---|---|
| tt, -40 °C | 305 / 1642 / 13.6 / 10.1 | 305 / 1639 / 13.6 / 9.5 | 278 |
| tt, 125 °C | 321 / 1661 / 6.6 / 13.1 | 321 / 1667 / 6.7 / 11.8 | 287 |
| ss_hot, -40 °C | 217 / 1166 / 12.7 / 9.9 | 217 / 1162 / 12.9 / 9.5 | 226 |
| ss_hot, 125 °C | 230 / 1177 / 6.6 / 15.8 | 230 / 1179 / 6.7 / 10.5 | 224 |
| ff_cold, -40 °C | 421 / 2279 / 13.3 / 9.9 | 421 / 2276 / 13.3 / 8.4 | 331 |
| ff_cold, 125 °C | 435 / 2303 / 6.0 / 14.8 | 435 / 2308 / 6.1 / 12.6 | 324 |

The divider, counter and buffer check passes in all six cases with no divider error, no counter error and no missed buffer edge. The range and overlap rows hardly move. The Kvco spread falls by 0.4 to 5.3 points, most at 125 °C, where the old windows fell worst on the switch transient.

## Cost

The previous bench took 381 CPU s at tt and 447 CPU s at ff_cold, both at -40 °C (run by hand, schematic). The fixed bench takes 278 and 331 s in the same cases, although every band now runs ten of its own periods where it ran four to seven. We wanted about 150 s at ff_cold and have not reached it. Most of the time goes to three parts:

- The slow transient at the lowest control voltage runs on the slowest ring's periods, which at ff_cold are about twice the real ones.
- Each fast transient spends its first 20 ns on the start-up at a step of about 8 ps.
- The step of each later transient is set for 1.2 times the frequency below, while the real ratio is at most 1.14.

A short first run that measures band 0 and band 63 at the lowest control voltage would bound the slow bands more tightly, and a smaller ratio would trim the step. We have not tried either.
