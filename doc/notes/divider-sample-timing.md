# Divider: sample-cycle timing

The divider makes the three controls of a sample cycle from its own count of VCO periods. The logic marks a cycle by setting `sample` at divider edge E, which means that the comparison at edge E+1 is a sample cycle. We take `sample` at E + (M+1)T, long after the logic's register has settled, and derive everything else from flip-flops on `vco_out`. T is one VCO period and M is M_DAC (2, or 4 with `mdac4`).

| Output | Rises | Falls | Use |
|---|---|---|---|
| `az` | E + (M+1)T | E + (M+3)T | zeroes the charge comparator on `vcp` |
| `iso` | E + (M+2)T | E+1 + (M+2)T | parts R1 and R3 from `vcp` |
| `strobe` | E+1 + (M+1)T | E+1 + (M+2)T | latches `residue` |

## Circuit

- `pulse_end` is high for the one period after `dac_pulse` ends. It is high while a copy of the DAC pulse flip-flop delayed by one period is high and the flip-flop itself is low, so it follows M_DAC without a tap select.
- `mark` is a flip-flop on `pulse_end` AND `sample`. Its D input is sampled on the edge that ends `pulse_end`, which is E + (M+1)T.
- `az` is a flip-flop on `mark_d` OR `mark`, so it is high for the two periods in which either is set.
- `iso` is set by `mark` one period later and holds itself until the strobe. Its D input is `mark` OR (`iso` AND NOT `strobe`), so it falls on the edge at which the strobe ends.
- `strobe` is a flip-flop on `pulse_end` AND `iso`. In the marked cycle `iso` is still low during `pulse_end`, so the first strobe comes in the following cycle.
- The three outputs leave through `sg13g2_buf_2` cells, with 8 to 10 fF of estimated wire to the comparator and the filter switches.

Every new flip-flop is the project's TSPC cell on `vco_out` and every gate is a kit standard cell. The longest path between flip-flops has three gates (`pulse_end`, `mark_d` and the `az` input). All flip-flops are reset by `rst`. The divider's count, `div` and `dac_pulse` are unchanged. The DAC pulse flip-flop drives one more TSPC input.

Note that `vco_out` now clocks five more TSPC cells. The ring's output inverter drives them, and the vco bench's stand-in load for the divider (three TSPC cells and the first 2/3 cell) does not include them yet.

## Measured edges

`benches/divider_tb.sp` marks the ratio 8 period and the ratio 22 period of its sequence and checks that each output edge is launched by the VCO edge of the table, at M_DAC 2 and then 4. It also checks that no output moves on an unmarked cycle. The runs (`build/divider_iso/<corner>/divider_tb.log`) are on the schematic with the kit's standard-cell netlists and a 1.40 GHz clock from kit buffers.

| Run | Corner | Periods wrong | Sample-cycle edges wrong (M 2 / 4) | Latest output after its VCO edge | DAC pulse (M 2 / 4) |
|---|---|---|---|---|---|
| whole sequence | tt | 0 of 32 | 0 / 0 | 213 ps | 1.96 / 3.96 periods |
| first six periods, `p` and `sample` 0.3 ns later | ss_hot | 0 of 6 | 0 / 0 | 302 ps | 1.95 / 3.95 periods |
| first six periods | ff_cold | 0 of 6 | 0 / 0 | 153 ps | 1.97 / 3.97 periods |

The ss_hot and ff_cold rows come from copies of the same deck with that corner's models, temperature and supply, cut to the first six periods of the sequence (both marks lie in them). At ss_hot the `p` and `sample` edges are 0.3 ns later (note on the divider bench's corner stimulus). The whole deck took 1,498 CPU seconds at tt, and the shorter copies 711 s at ff_cold and 762 s at ss_hot.

Every run is at 1.40 GHz. The new cells have not been run at the top band plus 10 % of each corner (about 2.5 GHz at ff_cold), where the divider's count already stands on the pending list.

## In the loop

The transistor run of the loop bench at tt (`build/loop_iso/tt2`, schematic, logic in cosimulation) marks the comparison at divider edge 3, as the sign-LMS sequence does from its seed. Its `az`, `iso` and `strobe` edges all came from the ring edges of the table, at M_DAC 2 and ratios of 19 and 20, and the comparator gave a residue of 1 for that comparison, which started 1.56 ns late.
