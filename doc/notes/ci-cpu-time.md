# CI over its CPU budget

## What failed

Two `.ci/run`s on a clean clone took 207 and 210 CPU minutes (12,392 and 12,586 s of user and system time), against 200. The loop bench took 124 of them (39 to 44 a corner), the vco bench 31, the model bench 27 and its planted DAC fault, which runs the model bench again at every corner, about 27 more.

## Cause

Most of it is ngspice evaluating PSP devices, so the cost follows the devices in a deck and the time points it needs. We looked for time that no figure needs:
- The ring measurements of the loop bench ran 55 ns each, with 25 ns of start-up, and the band search ran both neighbours of its estimate. The transistor run held the ring for 100 ns before the loop was released. Both waits were there because the ring's frequency drifted for hundreds of nanoseconds after `en`.
- The loop bench measured the DAC's trim step, which its model comparison does not use.
- The settling run buffered the five ratio bits into transistors that nothing reads, because its divider is behavioural.
- The vco bench waited six periods after each band switch and up to 20 ns before the first band.
- The model's requantization and spur runs were twice as long as their spread and level need.

Options of the settling run (`abstol`, `trtol`, a larger maximum step or `tstep`, trap in place of gear) did not change its iterations or made it slower, and gear made the transistor run slower, so neither run's integration was changed.

## Fix

- The ring keepers (note on the ring's frequency drift) let the ring runs read from 12 ns and both loop runs start at 25 ns. The ring runs are timed for the frequency expected of them, with a rerun at full length if one ends early, and the search measures only the neighbour on the target's side.
- The loop bench runs the DAC deck without the trim probe (55 ns against 95 ns), with the same gains.
- The settling run bridges only the DAC's code and sign to transistors.
- The vco bench waits three periods after a band switch and 14 ns before the first band (note on the vco bench's band settling).
- The requantization and spur runs are 65,536 cycles long, and the mismatch spectrum is averaged over three fractions. The spread of the mean stays at 0.2 to 0.5 dB.

## Result

One `.ci/run` on a clean clone at 60be851 took 37 minutes on 8 cores and 188 CPU minutes in all (11,268 s). Its benches printed these CPU times.

| Bench | Before (s) | After (s) |
|---|---|---|
| `loop`, three corners | 7,452 | 6,411 |
| `model`, three corners | 1,592 | 1,334 |
| `vco`, six cases | 1,886 | 1,590 |
| `logic` | 224 | 187 |

A second run on a clean clone at edb985b gave the same figures in 33 minutes and 175 CPU minutes (10,513 s), so the total moves by several percent between runs on the same machine.

The keepers added 14 devices to the ring, which makes every ring run slower, so part of the cut went to them. The two planted faults took 342 s of wall time before and 397 s after.

## With the drawn pump, the comparator and the sample cycles

One `.ci/run` on a clean clone at 6cc9d32 took 46 minutes on 8 cores and 236 CPU minutes (14,190 s), over the budget again. Its benches printed these CPU times.

| Bench | At edb985b-era runs (s) | At 6cc9d32 (s) |
|---|---|---|
| `loop`, three corners | 6,411 | 8,100 |
| `model`, three corners | 1,334 | 1,613 |
| `vco`, six cases | 1,590 | 1,919 |
| `cpdac`, three nominal runs and fifteen samples | | about 1,810 |
| `logic` | 187 | 223 |

- The loop's transistor run grew from 611 to 857 s a corner to 857 to 1,172 s. It now holds the charge comparator, the divider's five sample-cycle flip-flops and the extracted pump. We have not split that growth by block.
- The loop's settling run grew from about 1,130 to 1,220 s to 1,368 to 1,420 s. The first form of the filter's iso switches (transmission gates at the far ends of R1 and R3) made it 2.5 times slower; in 300 ns of the tt settling deck the extracted pump alone cost 173 s against 168 s for the schematic, and the present filter (C1 switched at its plate, R3's switch at `vcp`) 162 s against 228 to 240 s with no switches (`doc/notes/loopfilter-iso-switches.md`).
- The cpdac bench's nominal runs take 430 to 482 s each, about half of it the loop bench's band search that gives Kvco for the spur. A mismatch run takes 20 to 37 s.
- The planted DAC sign fault now runs the model bench at the typical corner only, through a typical-corner jitter row, which saves two model runs (about 1,000 s).
- The vco bench grew by 21 % and the model bench by 21 % with no change to their own code. The vco bench's speed check now holds the divider with its sample-cycle cells, and the model bench the new filter and the extracted pump; we have not timed them apart.

Not yet done: a cheaper Kvco for the spur (two ring runs at the loop bench's band instead of a search), and a look at which block of the transistor run costs the most.

A second `.ci/run` on a clean clone at 3a9ab22, whose only change to a bench is where ngspice's stderr goes, took 41 minutes and 202 CPU minutes (12,140 s), so the total moves by about 15 % between runs on this machine.

## With the logic's flow and the divider's crossing row

One `.ci/run` on a clean clone at 9d838e3 took 54 minutes on 8 cores and 321 CPU minutes (19,251 s of user and system time), far over the budget. It ended in SIGNOFF PASS on both configurations. In its last 12 minutes the machine also ran a `signoff run --release` started by hand, so the wall time reads somewhat long. Its benches printed these CPU times.

| Bench | At 6cc9d32 (s) | At 9d838e3 (s) |
|---|---|---|
| `loop`, three corners | 8,100 | 8,212 |
| `flow` | | 3,703 |
| `cpdac`, three nominal runs and fifteen samples | about 1,810 | 1,551 |
| `vco`, six cases | 1,919 | 1,597 |
| `model`, three corners | 1,613 | 1,236 |
| `divider`, six cases | | 969 |
| `logic` | 223 | 188 |

The planted faults took 494 s of wall time. The divider's fault reruns its six cases (about 950 CPU s), the DAC sign fault the model bench at tt (about 420 s) and the lock-window fault the logic bench (about 190 s). Build, pytest and the RTL testbenches took about 3 minutes.

- The flow is the second longest bench, and its detailed routing is most of it (`doc/notes/flow-detailed-route-cpu.md`). Its wall time on 3 threads (29 minutes) runs beside the loop bench's, so it adds to the CPU far more than to the wall time.
- The divider bench costs about 160 CPU s a case, 60 s of it the ring run that measures the top band and 1.5 s a clock period for the divider (`doc/notes/divider-crossing-row.md`).
- The loop bench holds about 43 % of the total and the flow 19 %. No bench, row, corner, sample or fault was dropped to save time.
