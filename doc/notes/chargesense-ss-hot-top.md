# Chargesense: a wrong decision at ss_hot's top band

## What failed

In the `.ci/run` at 613f34d the chargesense bench stopped at ss_hot with "a case has no decision time". In the top band's case (ratio 17 at 1166.1 MHz) the second sample carried +2.35 mV on `vcp` and the comparator kept `residue` low, so that sample was wrong and the next one, which expected a low `residue`, had nothing to change. The case near 500 MHz decided every sample right in 2.72 to 2.80 ns. The bench therefore gave no decision time for the top case, and the four comparator rows had no value at ss_hot. tt and ff_cold met every row.

## What we ran

All runs are `python3 benches/chargesense.py --corner ss_hot` by hand, schematic.

| Tree | Top frequency | Second sample of the top case |
|---|---|---|
| 59fa30e, before the filter's holder | 1166.1 MHz, given | +2.53 mV, right in 2.72 ns |
| 6dacad9, with the filter at mid-window by `.ic` | 1166.1 MHz, given | +2.35 mV, wrong |
| the same, the holder's switch to the R1–C1 node taken out of the netlist | 1166.1 MHz, given | +2.36 mV, wrong |
| 6dacad9 | 1150 and 1190 MHz, given | +2.35 and +2.37 mV, wrong |
| 70d530f, before the ring's standby switch | 1171.6 MHz, its own run | +2.25 mV, wrong |

The filter's operating point had also moved. With the holder in, the bench's 1 GΩ anchor no longer held `vcp` at VDD/2 at 125 °C, and the run started at 0.478 V. The bench now starts the filter at mid-window, but that did not change the decision.

## Cause

Not traced. The holder's devices other than its switch reach neither `vcp` nor the R1–C1 node, and the decision stayed wrong with the switch taken out, so the change that lowered the sample's signal from 2.53 to 2.35 mV and flipped the decision is not found. The comparator's threshold at this timing lies near +2.4 mV, against the 0.1 mV aimed at (see the pending rows on the comparator's offset), so a small change in the signal is enough to flip it.

## Fix

None yet. The four comparator rows stand on the pending list at ss_hot.
