# Loop bench: cost of the filter's iso switches

The settling run at tt became about 2.5 times slower when the loop filter got its iso switches. The sample cycles themselves add a few percent.

## Measurements

We ran the first 400 ns of the settling run at tt (the deck that `benches/loop.py` writes, with its ring fit and pump code, schematic) in four forms, one at a time on the shared machine.

| Cells in the deck | iso | CPU (s) |
|---|---|---|
| Leaves of the last whole loop run (filter without iso switches) | no port | 213 |
| The same, with the filter that has the iso switches | held low | 553 |
| Present leaves (also the pump after its layout change) | held low | 525 |
| Present leaves | on the marked cycles | 541 |

The iso pulses (one divider cycle in 32, with a tick that clocks them in the logic) add about 3 %. Almost all of the growth comes with the filter cell, even with iso held low. Its transmission gates in series with R1 and R3 leave two small nodes (`r1b`, `r3b`) between a resistor of tens of kilohms and a switch of a few hundred ohms, which we expect to be the stiff part.

## Whole run at tt

The whole loop bench at tt with the present leaves (`python3 benches/loop.py --corner tt`, run `build/loop_iso/tt2`, schematic) printed these CPU times. The last CI figures are for the same bench before the comparator and the iso switches.

| Part | Last CI runs (s) | This run (s) |
|---|---|---|
| Settling run | 1,130 to 1,220 | 2,837 |
| Transistor run | 611 to 857 | 826 |
| Whole bench (`cpu_s`) | about 2,140 a corner | 3,979 |

If the other corners grow alike, the loop bench adds about 90 CPU minutes to CI, which already uses 175 to 188 of its 200. The filter's switches need another look before the next whole run.

## Fix

The filter now switches C1 at its bottom plate to vss and parts R3 at the `vcp` end, so no switch sits on `vctrl` (note on the filter's iso switches). The same 300 ns of the tt settling deck then took 162 s, against 228 to 240 s with no switches. In the `.ci/run` at 6cc9d32 the settling run took 1,368 to 1,420 s a corner with this filter and the extracted pump, and the whole loop bench 2,527 to 2,882 s (note on the CI CPU time).
