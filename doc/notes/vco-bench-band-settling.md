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

- Each band waits six of its own periods after the switch edge, plus 0.3 ns for the band buffer (three periods since the plate keepers, see below). Its frequency is then taken over the largest whole multiple of three periods in its window, ending at the window's last rising edge. The bench fails if a window opens fewer than six measured periods after its switch.
- The schedule needs an upper bound on each band's period. At the lowest control voltage the slow bands take the period of a ring slower than any corner (band 63 at 650 MHz, 3.4 % more period a code). The fast bands take a line through the slow bands' measured periods, with 30 % margin because the line undershoots the fast end. Every higher control voltage takes the periods measured at the one below, since the frequency rises with vctrl.
- Bands 0 to 39 and bands 40 to 63 run as separate transients. Each is stepped 50 times a period of its own fastest band, expected at 1.2 times the one below, or at 0.8 GHz for the slow bands at the lowest voltage. A band that comes out faster than that is run again with a finer step. The single transient before gave the top band at ff_cold about 40 steps a period.
- The first band of each transient is measured from the start-up with no switch before it, from 15 ns in the slow transient and 20 ns in the fast one (14 ns in both since the plate keepers).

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

## Waits with the plate keepers

The keepers that hold the off band plates (see the note on the ring's reference settling) removed the slow part of the ring's settling, so we measured it again and shortened the waits. We ran the bench's own ring deck (ring, bias, output buffer into 200 fF, divider and counter cells on `vco_out`, `vctrl` through R3 and C3, band bits through kit buffers with 50 ps edges) at the lowest control voltage of the window, at tt, ss_hot and ff_cold, each at -40 and 125 °C, and at ff_cold, -40 °C also at the highest. Each run steps the bands as the bench does (0, 1, 31, 32 in the slow run and 47, 48, 61, 62, 63 in the fast one) but holds each band for about 36 periods, at 50 or more steps a period of the fastest band. A band's settled frequency is taken over its last 24 periods. All figures are from the schematic.

The first period after a switch differs from the settled period by up to 6 % (band 32 from band 31 at tt, 125 °C). A window of three periods that opens 2.5 periods after the switch edge and the band buffer's 0.3 ns can still read 0.023 % slow (ss_hot, -40 °C, band 31 after band 1). From three periods on, no window departs from its band by more than 0.011 % beyond the band's own floor. The floor is the largest deviation of a three-period window after 12 periods. In the fast bands it is at most 0.006 %. In the slow bands at 125 °C and at ss_hot the loads' pattern does not repeat exactly every three periods (bands 31 and 32 at tt, 125 °C repeat every nine), so a three-period window scatters by up to 0.042 % however long the band is held. That scatter was there with the old waits as well.

| Case | Worst window from 3 periods on, slow / fast run | Floor, slow / fast run |
|---|---|---|
| tt, -40 °C | 0.018 / 0.004 % | 0.017 / 0.004 % |
| tt, 125 °C | 0.027 / 0.002 % | 0.027 / 0.003 % |
| ss_hot, -40 °C | 0.040 / 0.005 % | 0.042 / 0.006 % |
| ss_hot, 125 °C | 0.037 / 0.002 % | 0.035 / 0.003 % |
| ff_cold, -40 °C | 0.013 / 0.004 % | 0.015 / 0.004 % |
| ff_cold, 125 °C | 0.008 / 0.003 % | 0.007 / 0.003 % |

The first band of a run settles from `en` (at 1 ns) on. The table gives the three-period window that starts at the first rising edge after 12 and after 14 ns, against the band's frequency after 30 ns.

| Case | Band 47, from 12 / 14 ns | Band 0, from 12 / 14 ns |
|---|---|---|
| tt, -40 °C | -0.007 / -0.002 % | -0.004 / -0.005 % |
| tt, 125 °C | -0.017 / -0.006 % | -0.017 / -0.010 % |
| ss_hot, -40 °C | -0.022 / -0.018 % | -0.012 / -0.021 % |
| ss_hot, 125 °C | -0.029 / -0.013 % | -0.002 / -0.002 % |
| ff_cold, -40 °C | -0.003 / -0.002 % | -0.001 / -0.012 % |
| ff_cold, 125 °C | -0.005 / -0.001 % | +0.010 / +0.009 % |

Band 47 at ss_hot is the slowest to start and reaches 0.02 % at about 13.5 ns, and band 0 at tt, 125 °C at about 13 ns, from an exponential through its windows 3 ns apart. At the highest control voltage (ff_cold, -40 °C) band 47 is within 0.02 % from 8 ns. Band 0 at ss_hot, -40 °C reads 0.021 % at 18 ns because of its floor of 0.020 %, not the start-up.

The bench now waits three periods after each switch (`SETTLE_PERIODS`) and measures the first band of both runs from 14 ns (`START`, `START_SLOW`). Everything else is as before, including 50 steps a period of each run's fastest band, the ring's load, the band buffers and the divider, counter and buffer check.

Before is the bench with the old waits and after is the bench with the new ones, both under `signoff sim signoff/runtilesynth.toml vco --corner C -j 1` from two copies of the same tree that differ only in the bench, run side by side. All figures are from the schematic.

| Case | fmin, MHz | fmax, MHz | Overlap, % | Kvco spread, % | Largest step, % | CPU s |
|---|---|---|---|---|---|---|
| tt, -40 °C, before | 304.24 | 1625.3 | 13.80 | 9.697 | 4.563 | 334 |
| tt, -40 °C, after | 304.23 | 1625.3 | 13.80 | 9.694 | 4.564 | 262 |
| tt, 125 °C, before | 319.40 | 1638.8 | 6.972 | 11.33 | 4.396 | 359 |
| tt, 125 °C, after | 319.40 | 1638.8 | 6.972 | 11.33 | 4.394 | 299 |
| ff_cold, -40 °C, before | 419.52 | 2250.0 | 13.56 | 9.094 | 4.412 | 418 |
| ff_cold, -40 °C, after | 419.52 | 2250.0 | 13.56 | 9.020 | 4.409 | 323 |
| ff_cold, 125 °C, before | 433.20 | 2262.7 | 6.402 | 11.82 | 4.450 | 373, again 356 |
| ff_cold, 125 °C, after | 433.20 | 2262.7 | 6.404 | 11.87 | 4.450 | 343, again 293 |

The divider, counter and buffer check passes in every case with no divider error, no counter error and no missed buffer edge.

The frequencies agree to 0.003 %, the overlap to 0.002 points, the Kvco spread to 0.074 points (ff_cold, -40 °C) and the largest step to 0.07 %. The new waits shorten the transients, counted in their largest steps, by 22 to 23 % in every case, and the CPU time by 17 to 23 %. In the first ff_cold pair the two temperatures ran in opposite order, and the 125 °C case fell by only 8 %, so we ran that case again as a pair at one temperature (the second figures). A case now takes 262 to 343 CPU s, so the six cases of a whole run should take about 30 CPU minutes (ss_hot was not run here).

Most of what is left is the slow run at the lowest control voltage, which still dwells on the slowest ring's periods, the speed check, and the fine step that the fast runs need for their top band. The settling runs and the three-period floor of the slow bands were measured at the lowest control voltage only, apart from the one fast run at the highest.
