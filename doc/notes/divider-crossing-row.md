# Divider: the 15/16 crossing as a row

The bench `benches/divider.py` (bench `divider`, row `divider_crossing`) checks that a ratio of 16 after a run of bypassed periods counts right at every corner and both temperature ends. It clocks the whole divider at 1.10 times the ring's top band, which it measures first at the same corner and temperature.

## Bench

- The ring runs at band 63 with `vctrl` at VDD − 0.3 V, the pump's upper compliance, through R3 and C3 of the filter. `vco_out` carries the output buffer into 200 fF, the divider running at ratio 19 and the counter's clock gate. The counter's stages hang behind that gate, which is shut between counts, so they are left out. The frequency is taken at `vco_out` from 8 to 18 ns. A ring whose two half windows differ by more than 1 % fails the bench.
- The divider's clock comes from a pulse source with edges of a fifth of a period, through 200 Ω into `sg13g2_buf_2` and `sg13g2_buf_8`. `div`, `dac_pulse`, `az`, `iso` and `strobe` carry the loads of `benches/divider_tb.sp`.
- An XSPICE state machine stands in for the logic. It is clocked by `div` through a bridge, steps to the next ratio 100 ps after each divider edge and drives `p[4:0]` through `sg13g2_buf_1` cells, so each ratio is latched on the edge that opens its period even when a period comes out wrong.
- The sequence is 15, 16, 15, 15, 16. The first 15 starts from reset and the second run of 15 starts after a full period, so the crossing comes after one and after two bypassed periods.
- A period is wrong when the rising clock edges between two rising divider edges differ from the ratio read on `p` 20 ps before the first edge. A planned period that never ends counts as wrong, and a ratio that departs from the sequence fails the bench.

The sequence is short for cost. The divider run costs about 1.5 CPU s per clock period at tt, because every flip-flop of the divider is evaluated at each time point whether it toggles or not. A run of four bypassed periods, as in `benches/divider_tb.sp`, would about double the run.

## Failure met: the top band read before `vctrl` had settled

At ss, 1.14 V, −40 °C the first run gave a top band of 947 MHz, with the ring still speeding up at the end of its window. The vco bench gives 1157 MHz there at VDD/2 + 0.225 V, a lower `vctrl` (datasheet, ring range by corner).

The cause was the operating point. `optran` skips the usual operating point and runs a pseudo-transient of 20 ns, which ends before C3 has charged through R3 (a time constant of 9.4 ns). `vctrl` therefore started at 0.73 V in place of 0.84 V and was still rising through the window. At tt and ff_cold the top band hardly depends on `vctrl` there, so those runs read the same before and after the fix.

We fixed it in two ways:
- `.ic` starts C3 at its source's level.
- The bench compares the two halves of its window, so a ring that is still settling fails.

The vco bench's ring deck has the same source, R3, C3 and `optran` line, and now the same `.ic`. With it, `signoff sim signoff/runtilesynth.toml vco --corner ss_hot` gave the figures of the `.ci/run` at 6cc9d32 to the printed digit at both temperature ends (band 0 from 215.96 and 229.39 MHz, band 63 to 1157 and 1163.8 MHz, overlap 13.1 and 6.961 %), so its windows, which open from 14 ns, were not affected at that corner. The other corners were not rerun.

## Results

Runs of `signoff sim signoff/runtilesynth.toml divider --corner C` on the schematics. The bench holds no drawn block. Five periods are checked in each case.

| Corner | Temp | Top band | Clock | Wrong periods | CPU |
|---|---|---|---|---|---|
| tt, 1.2 V | −40 °C | 1656.4 MHz | 1822.1 MHz | 0 | 173 s |
| tt, 1.2 V | 125 °C | 1656.5 MHz | 1822.2 MHz | 0 | 158 s |
| ss, 1.14 V, wcs | −40 °C | 1170.6 MHz | 1287.6 MHz | 0 | 193 s |
| ss, 1.14 V, wcs | 125 °C | 1171.6 MHz | 1288.8 MHz | 0 | 167 s |
| ff, 1.26 V, bcs | −40 °C | 2307.5 MHz | 2538.4 MHz | 0 | 158 s |
| ff, 1.26 V, bcs | 125 °C | 2293.5 MHz | 2522.9 MHz | 0 | 153 s |

The divider follows 15 and 16 at 2.52 GHz at ff, 125 °C. Ratio 19 still fails at about 2.3 GHz there, and the row does not check it.

With the planted fault `divider_set` applied to a copy of the project (the fourth cell reset by `rst` alone and free while bypassed), the same command gave 1 wrong period of 5 in each of the six cases (142 to 177 CPU s a case). At tt the 16 after two bypassed periods counted 8, and the 16 after one bypassed period counted right. An earlier run of the fault at tt, 27 °C and 1.8 GHz with runs of one, two and three bypassed periods also failed only after two. The fourth cell divides by 3 while bypassed (`p3` is high at ratios 8 to 15), which fits a free cell that shortens a 16 at one of its three phases.
