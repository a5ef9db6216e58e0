# Crossings of the corners

The three signed-off corners pair slow devices with heat and worst-case passives (ss_hot) and fast devices with cold and best-case passives (ff_cold). The specification's ranges allow other pairings, and a block can fail at one of them while it passes at all three corners. Before the corners count as closed, every block's shortest bench is run once at the six crossings below, outside CI.

| Crossing | MOS | Resistors, capacitors, HBT | Supply | Temperature |
|---|---|---|---|---|
| `ss_1v14_m40` | ss | typical | 1.14 V | −40 °C |
| `ff_1v14_125` | ff | typical | 1.14 V | 125 °C |
| `ss_bcs_1v14_m40` | ss | bcs | 1.14 V | −40 °C |
| `ss_bcs_1v14_125` | ss | bcs | 1.14 V | 125 °C |
| `ff_wcs_1v26_m40` | ff | wcs | 1.26 V | −40 °C |
| `ff_wcs_1v26_125` | ff | wcs | 1.26 V | 125 °C |

Slow devices run at the low supply and fast devices against worst-case passives at their own supply. Fast and hot at the low supply is `ff_1v14_125`. The harsher pairing for speed, ff and wcs at 1.14 V, was not run.

## How the run works

`make crossings` runs `benches/crossings.py`, which is not part of `make build`, `make test` or CI. For each block and crossing it copies the block's testbench into `build/crossings/CROSSING/BLOCK/` and rewrites the copy's corner lines:
- the `.lib` sections of `cornerMOSlv.lib`, `cornerRES.lib` and `cornerCAP.lib` (and of `cornerHBT.lib` and `cornerDIO.lib` where a deck has them),
- `.temp`,
- the supply parameter (`.param supply` or `.param vsup`, and `let vsup` in the control section).

Relative includes are made absolute. The rewrite refuses a deck that lacks the first three libraries, `.temp` or the supply parameter, or has two of one, a library path outside the kit's ngspice models, a corner name that the library does not hold, and a bare 1.2 or 0.6 left on any line, because such a deck would run partly at 1.2 V. The committed decks are never written. ngspice runs in batch with one thread and the kit's OSDI models, two runs at once, and the script collects every `name = value` line that a deck echoes. A run that exits with an error or prints no figure fails. The figures of every run go to `build/crossings/figures.csv`, and the tables below, with each figure's worst value against its limit, to `build/crossings/limits.md`.

`benches/outbuf_tb.sp`, `benches/divider_tb.sp` and `benches/divider_count_tb.sp` had their supply, their stimulus levels and their mid-rail thresholds as numbers. They now take them from one `supply` parameter and one `vsup` vector, and `benches/chargesense_tb.sp` takes its decision-delay threshold from `vsup`. At tt the outbuf deck gives the same five figures to the last printed digit as before. The divider decks were not rerun whole at tt after the change. `benches/divider_tb.sp` also has a `ratio_delay` parameter, 0 in the deck and 0.3 ns at every crossing, which moves its `p` and `sample` edges after the later `div` edge of slow devices (note on the divider bench's corner stimulus).

The ring is measured by the vco bench itself, `benches/vco.py --corner ss_hot|ff_cold --temp T --vdd V --passives P --points 3`, with its default nine bands (0, 1, 31, 32, 47, 48, 61, 62, 63) and its speed check of the divider, counter and output buffer at 1.12 times the top band. Every figure here comes from the schematic. `benches/cpdac_tb.sp` includes the schematic netlist of `cpdac`, not its extraction.

## Short forms

The whole decks would have taken about 1.4 CPU hours a crossing (the divider deck alone about 30 minutes), so the crossings run shortened copies. The signed-off corners, when given to the script (`--crossings tt,ss_hot,ff_cold`), run the decks whole.

| Block | Short form at the crossings |
|---|---|
| `pfd` | offsets of −100, −5, 0, 5 and 100 ps (5 of 13), then the reset pulse and the disabled run |
| `chargesense` | the first 12 of 24 cycles (nominal steps down to 0.02 mV, signals on `vcp` down to about 0.9 mV), so the threshold is found to about 1 mV |
| `divider` | the first 12 ratios of the sequence (both marked periods, 16 after one and after two bypassed periods), M_DAC = 2 only, at a 10 ps step in place of 5 ps |
| `dacdrv` | a 4 ps step in place of 2 ps |
| `divider_count` | one 150 ns window at 2.5 GHz, above 1.12 times every crossing's top band, in place of four windows from 2.0 to 3.5 GHz and the 1.1 µs window that carries into bit 11 |
| `loopfilter` | without the tap 0 to 255 step run and the standby section at 125 °C |

`bias`, `cpdac`, `outbuf` and the vco bench run whole.

## What each bench must show

Each table below holds a block's figures against three kinds of limit:
- row, a row of the specification (the ring's range and overlap),
- works, the block doing its job in its bench (a miss means the block stops working),
- plan, a figure of the architecture's block table or budgets.

The limits are in the tables and in `LIMITS` of the script. Where the plan gives no number for a figure the table shows the figure with no limit, and the power budgets, which hold at tt, are shown without one. The works limits come from what the rest of the design needs:
- `bias` restarts to 90 % within the sequencer's power-up wait of 19 reference cycles (0.38 µs).
- `pfd` keeps its net width within 10 ps of the offset, and `lead` is right from ±100 ps (note on the PFD's lead sampler).
- `cpdac`'s untrimmed DAC gain error stays inside the trim's ±25 %.
- `dacdrv`'s selected outputs stay above 0.5 V and the others below 0.1 V.
- `loopfilter` precharges within the sequencer's hold of 17 reference cycles (340 ns) and its ladder is monotonic.
- `chargesense` decides within the 8 ns after the strobe at which the deck reads it, and its mixed decisions span less than 1 mV, so that the decision follows one threshold.
- `divider` and `divider_count` count every period and edge right, and the DAC pulse lasts M_DAC periods within half a period.
- The vco bench's divider, counter and output buffer miss no edge at 1.12 times the top band.

## Results

The figures come from `python3 benches/crossings.py`, the body of `make crossings`, run in several parts between 29d9063 and 94bfca8 while the short forms were being settled (the vco bench at 29d9063, the divider at 6b6b663 and bb82f9b, `chargesense` at bb82f9b and 94bfca8, `bias`, `pfd`, `outbuf`, `cpdac` and `dacdrv` at 673fc47, `loopfilter` at 94bfca8). Each block ran in one form at all six crossings, the form described above, and the copy of every deck as it ran is kept in its run folder. The tt column, where there is one, is the whole deck at tt at 29d9063. A miss is marked after its figure, and "cut" marks a figure that the short form does not print.

RESULTS

## Misses

MISSES

## CPU

User and system CPU seconds of each run (ngspice alone, or the vco bench with all its ngspice runs), one thread a run, two runs at once. The `divider_count` runs are the failed first copies. Besides these, the whole decks at tt took 6 to 489 s (table above), the divider's diagnostic rerun 408 s, and runs stopped before their end when their forms were cut (about 3,200 s in all, most of it two whole divider decks stopped after about 1,000 s each) are not counted.

CPU
