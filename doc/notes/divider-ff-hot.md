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

## Candidate fix and why it is not in

A minimum PMOS keeper from VDD to `n2F`, with its gate on `clkout` (`MPKF`, 0.15 µm / 0.13 µm, in `cells/div23.sch`), holds `n2F` statically while `clkout` is low. When `n2F` is discharged, it fights the evaluate stack only until `clkout` rises. It adds one device to each of the three `div23` cells. A second keeper on `n2E` with its gate on `modout_n` was tried with it.

With both keepers, `benches/dev/divider_short.py` at ff, 125 °C (schematic) gave:

| Supply, passives | Clock | Sequence | Wrong periods | Lowest held `n2F` | CPU |
|---|---|---|---|---|---|
| 1.14 V, typ | 1.40 GHz | 15 15 17 16 15 16 22 15 15 16 | 0 of 10 | 1.096 V | 237 s |
| 1.14 V, typ | 500 MHz | 15 17 16 22 8 16 | 0 of 6 | 1.103 V (clock high up to 7.97 ns) | 206 s |
| 1.26 V, wcs | 1.40 GHz | 15 15 17 16 15 16 22 15 15 16 | 0 of 10 | not saved | 220 s |
| 1.26 V, wcs | 500 MHz | 15 17 16 22 8 16 | 0 of 6 | not saved | 194 s |

The held levels were read over each clock-high phase of the fourth cell in which `n1f` stayed below VDD/2, leaving out the first 150 ps.

With `MPKF` alone, the first of these runs again gave 0 of 10 (237 CPU s), with `n2F` held at 1.096 V at least and `n2E` at 1.032 V. The 500 MHz run with `MPKF` alone, made from a scratch copy whose divider deck had the 60 ns pseudo-transient below, also gave 0 of 6 (198 CPU s), with `n2F` held at 1.101 V at least and `n2E` at 1.047 V over clock-high phases of up to 7.97 ns.

The keepers break the ring deck of `benches/divider.py`, which loads the running ring with the divider held in reset:

- With both keepers, `signoff sim signoff/runtilesynth.toml divider --corner tt -j 2` gave 0 wrong periods at 125 °C, but at −40 °C the ring's operating point failed (dynamic gmin, true gmin and source stepping all failed) and ngspice fell back to its transient operating point. That leaves C3 below its `.ic` level, so the ring still sped up through its window (1547.5 to 1605.4 MHz) and the bench stopped. `--corner ss_hot` failed the same way at −40 °C (908.0 to 978.7 MHz).
- With `MPKF` alone, tt passed at both ends (top band 1656.4 and 1656.5 MHz, 0 of 5 wrong, 151 and 128 CPU s), but ss_hot at −40 °C failed exactly as before. The ring deck of that run, stopped after its operating point, converged without the keeper and failed with it. A shunt of 1 TΩ on every node did not help.
- The same deck with a 60 ns pseudo-transient in place of 20 ns (`optran 1 1 1 10p 60n 0`) ran the ring at 1154 to 1165 MHz from 7.8 ns to 17.3 ns, steady to 1 %. The crossing row's own note gives 1170.6 MHz there without the keeper.
- With `MPKF` and that 60 ns pseudo-transient in both decks of `benches/divider.py`, the bench at ss_hot, −40 °C gave a top band of 1160.4 MHz, a clock of 1276.4 MHz and 0 wrong periods of 5 (283 CPU s). This ran on a scratch copy, not through `signoff`.

We have not found which node makes the operating point fail. A longer pseudo-transient would mend the divider bench, but the vco bench's two ring decks carry the same `optran` line and the same divider cells, and neither they nor the loop's transistor deck were run with the keeper. The keeper is therefore left out, and the divider still miscounts at ff, 125 °C.

## Next steps

- Find the operating-point failure with `MPKF` in (likely the keeper's loop through `clkout` in a cell whose clock sits at mid-rail while the ring is at its operating point), or make the ring decks of the divider, vco and loop benches settle C3 when they fall back to the transient operating point.
- Then rerun `divider` at tt, ss_hot and ff_cold, `divider_set` at tt, the vco bench and the loop bench with the keeper in.
