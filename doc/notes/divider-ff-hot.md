# Divider: second-stage droop at ff, 125 °C

## What failed

With ff devices at 125 °C the divider loses 8 periods on a ratio of 16 or more that follows another period of 16 or more. The crossings run of `benches/divider_tb.sp` at 1.40 GHz had found 5 wrong periods of 12 at 1.14 V (typical passives) and at 1.26 V (wcs passives). ss at both temperature ends and ff at −40 °C passed.

We reproduced it with `benches/dev/divider_short.py`. This is the divider alone, clocked through 200 Ω, `sg13g2_buf_2` and `sg13g2_buf_8`, and stepped through its ratios by the XSPICE stand-in of the divider bench. Most runs below were made with an earlier, uncommitted form of the script that built the same deck. All are on the schematic at ff, 125 °C.

| Supply, passives | Clock | Sequence | Wrong periods | CPU |
|---|---|---|---|---|
| 1.14 V, typ | 1.40 GHz | 15 15 17 16 15 16 22 15 15 16 | 2 of 10 (the 16 after 17 counted 8, the 22 after 16 counted 14) | 245 s |
| 1.14 V, typ | 1.40 GHz | 15 17 16 22 | 1 of 4 (the 16 counted 8) | 112 s |
| 1.14 V, typ | 500 MHz | 15 17 16 22 8 16 | 1 of 6 (the 16 counted 8) | 190 s |
| 1.14 V, typ | 500 MHz | 15 17 16 22 8 16, repeated with the committed script | 1 of 6 (the 16 counted 8) | 206 s |

## The failing node

The second run saved the fourth cell's internal nodes. In the 17 period the fourth cell's clock (`f3`, the third cell's output) rose with `f4` high, so `n1f` was low and `n2F` had to stay high for the whole clock-high phase of 2.6 ns. It did not:

- As `f4` fell, the stage-1 pull-up nodes `yf1` and `yf2` charged to VDD behind the clock PMOS `MPF5`, which had just turned off. Its overlap capacitance and its off current lifted the floating `n1f` to 0.33 V within 30 ps, and `n1f` then stayed there. Nothing holds `n1f` low in this phase, because `clkout` and `p` (`pl3`) are both low.
- At ff, 125 °C, 0.33 V on `MNF2` is enough to conduct, and `MNF3` is on with the clock high. `n2F` has no pull-up in this phase, so it fell from 1.14 V to 0.54 V.
- `MPF4` then turned on and pulled `f4` up to 0.69 V with the clock still high. The later edges of `f3` read this level wrong, the cell left out its extra cycle and the period came out as a bypassed one (16 − 8).

The E half of the cell (`n1e`, `n2E`, `modout_n`) has the same structure. Its `n2E` drooped to 1.04 V in the same run, which did no harm there. The floating outputs in the clock-low phase held to within 45 mV over the longest such phase we met (20 ns at 500 MHz).

The fault is neither specific to the fourth cell nor to the bypass hold. The fourth cell simply has the longest clock-high phases of the chain.

## Fix

A minimum PMOS keeper from VDD to `n2F`, with its gate on `clkout` (`MPKF`, 0.15 µm / 0.13 µm, in `cells/div23.sch`), holds `n2F` statically while `clkout` is low. When `n2F` is discharged, it fights the evaluate stack only until `clkout` rises. It adds one device to each of the three `div23` cells. The first cell (`div23_first`) is clocked by the ring itself, so its clock-high phases last half a ring period, and it has no keeper.

The reset device on `clkout` (`MRF2`) grew from 0.6 µm to 1.5 µm with it, for the reason given in the next section.

With the keeper (and `MRF2` still at 0.6 µm), `benches/dev/divider_short.py` at ff, 125 °C (schematic) gave:

| Supply, passives | Clock | Sequence | Wrong periods | Lowest held `n2F` | CPU |
|---|---|---|---|---|---|
| 1.14 V, typ | 1.40 GHz | 15 15 17 16 15 16 22 15 15 16 | 0 of 10 | 1.096 V | 237 s |
| 1.14 V, typ | 500 MHz | 15 17 16 22 8 16 | 0 of 6 | 1.101 V (clock high up to 7.97 ns) | 198 s |

The held levels were read over each clock-high phase of the fourth cell in which `n1f` stayed below VDD/2, leaving out the first 150 ps. A second keeper on `n2E`, tried with the first, made no difference to the counts and is not used.

## Operating point with the keeper

With the keeper in, the ring deck of `benches/divider.py` found no operating point at ss, 1.14 V, −40 °C. Dynamic gmin, true gmin and source stepping failed, and ngspice fell back to its 20 ns pseudo-transient, which leaves C3 below its `.ic` level, so the ring was still speeding up through its window (908.0 to 978.7 MHz) and the bench stopped. Without the keeper, direct iteration fails in the same deck too, and dynamic gmin stepping finds the point.

We traced it to the second cell. Its clock is the first cell's output `f1`, which reset holds high, so while `rst` is high the second cell sits in its evaluate phase with `n1f` held low by reset. `n2F` then has no path but the keeper, and the loop from `n2F` through `MPF4` to `clkout` and back through the keeper has two solutions. With `n2F` high, `clkout` is low and the keeper holds `n2F`. With `n2F` low, `MPF4` pulls `clkout` up against the 0.6 µm reset device, the keeper is off and `n2F` is held low by leakage alone. With the keeper only in the second cell the operating point failed, and with it only in the third and fourth cells it converged.

The reset device must therefore win against `MPF4`, so that reset defines the cell whatever its clock does. With `n2F` at 0 V (`MPF4` fully on) and `clk` and `rst` high, a DC run of the output stage gave `clkout` at:

| Devices, temperature | `MRF2` 0.6 µm | 1.5 µm | 2 µm |
|---|---|---|---|
| ss, 1.14 V, −40 °C | 0.839 V | 0.148 V | 0.097 V |
| tt, 1.2 V, 27 °C | 0.830 V | 0.183 V | 0.124 V |
| ff, 1.26 V, −40 °C | 0.893 V | 0.237 V | 0.161 V |
| ff, 1.26 V, 125 °C | 0.912 V | 0.294 V | 0.200 V |

At 1.5 µm the keeper's gate is at most 0.29 V, so the keeper is fully on and the only solution is `n2F` high. The ring deck at ss, −40 °C then converged by dynamic gmin stepping, as it did without the keeper. `MRF2` adds about 1 fF to `clkout` of the second to fourth cells, which run at half the ring frequency or less.

This was also a fault of the design, not only of the simulator. A cell whose clock is high during reset kept whatever `n2F` held before, so reset did not define its `clkout` until its clock fell.

## Results with the keeper and the 1.5 µm reset device

The divider bench now runs every ratio from 8 to 22 in one transient per temperature: 15, 16, 15, 15, 16 as before, then 17 to 22 and 8 to 14. Each of 17 to 22 follows another long period, which is where the droop struck. Runs of `signoff sim signoff/runtilesynth.toml divider --corner C -j 2` at 75395c6, schematic:

| Corner | Temp | Top band | Clock | Wrong periods | CPU |
|---|---|---|---|---|---|
| tt, 1.2 V | −40 °C | 1656.4 MHz | 1822.1 MHz | 0 of 18 | 298 s |
| tt, 1.2 V | 125 °C | 1656.5 MHz | 1822.2 MHz | 0 of 18 | 263 s |
| ss, 1.14 V, wcs | −40 °C | 1170.6 MHz | 1287.6 MHz | 0 of 18 | 301 s |
| ss, 1.14 V, wcs | 125 °C | 1171.6 MHz | 1288.8 MHz | 0 of 18 | 265 s |
| ff, 1.26 V, bcs | −40 °C | 2307.5 MHz | 2538.3 MHz | 0 of 18 | 260 s |
| ff, 1.26 V, bcs | 125 °C | 2293.8 MHz | 2523.2 MHz | 0 of 18 | 252 s |

The top bands are those of the five-period runs before the keeper to the printed digit at tt and ss_hot, and within 0.3 MHz at ff_cold, so the ring decks start from the same operating point as before. Ratio 19, which had miscounted 4 of 7 periods on 2.3 GHz at ff, 1.26 V, 125 °C, now counts right on 2.52 GHz there. The longer sequence costs about 100 CPU seconds more in each case, from 153 to 193 s to 252 to 301 s, so about 640 s more for the six cases of the row and as much again for its planted fault.

The planted fault `divider_set`, applied to a copy of the project, failed the row at tt with 1 of 18 periods wrong at both ends (340 and 329 CPU s).

Runs by hand, schematic:

- `benches/dev/divider_short.py` with the sequence of `benches/divider_tb.sp` (8 15 16 17 21 22 31 15 16 15 15 16) at ff, 1.26 V, 125 °C, bcs on 2523 MHz: 0 of 12 wrong (174 CPU s).
- The sample-cycle flip-flops (`az`, `iso`, `strobe`): `benches/dev/divider_tb_at.py --clock 2.5232e9` (`benches/divider_tb.sp` with its netlist times scaled to the clock, at ff, 1.26 V, 125 °C, bcs). For the first marked edge every output rose and fell on the ring period that the timing table gives, at M_DAC = 2 (`az` 3 to 5, `iso` 4 to 12, `strobe` 11 to 12 periods after the edge) and at M_DAC = 4 (5 to 7, 6 to 14, 13 to 14). `dac_pulse` was 1.96 and 3.96 periods wide, and the outputs came at most 163 ps after their ring edge. The deck's second period, a 15 after the 8 from reset, counted 8, which put the second marked edge and all later periods out of step with the deck's fixed ratio words. Its ratio words are timed for 1.40 GHz and scaled, so they no longer follow the divider's own edges, and the same sequence driven from the divider's edges (the run above) counted right. We did not trace it further.
- The cycle counter at the same corner and clock failed as at the crossings (note Cycle counter: high bits change on their own with fast devices at 125 °C).

The vco bench's ring decks carry the same `optran` line and the divider cells. `signoff sim signoff/runtilesynth.toml vco --corner ss_hot -j 1` (at 75395c6, schematic) gave the figures of the run before the keeper to the printed digit at both temperature ends (band 0 from 215.96 and 229.39 MHz, band 63 to 1157 and 1163.8 MHz, overlap 13.1 and 6.961 %), with no divider or counter error in its speed check (176 and 182 CPU s). The same command at ff_cold gave band 63 to 2250 and 2262.7 MHz and a speed check without error at 2520 and 2534 MHz (239 and 222 CPU s). tt was not run. The loop bench's transistor deck, stopped 3 ns in, found its operating point by direct iteration with the keeper at tt, ss_hot and ff_cold (band 51, `vctrl` 0.6 to 0.618 V).

With the 1.5 µm reset device the two cases that had failed at ff, 1.14 V, 125 °C with typical passives count right: 15 17 16 22 8 16 on 500 MHz gave 0 of 6 wrong (166 CPU s) and 15 15 17 16 15 16 22 15 15 16 on 1.40 GHz gave 0 of 10 (176 CPU s), both by `benches/dev/divider_short.py`.
