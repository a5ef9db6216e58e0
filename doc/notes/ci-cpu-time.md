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

## At 613f34d: the order of the runs, the faults and the cpdac bench's band search

A `.ci/run` on a clean clone at 613f34d took 63 minutes on 8 cores and 377 CPU minutes. Its log gives 2,781 s to the `spec` check of `signoff/runtilesynth.toml` and 909 s to its faults, and build, tests and `signoff/cpdac.toml` took the remaining minute or two. The benches took these CPU times: loop 6,969 s (three corners), cpdac 4,893 s (three nominal runs and fifteen mismatch samples), flow 2,854 s, divider 1,705 s, vco 1,506 s, model 962 s, chargesense 463 s, logic 270 s and filter 110 s.

### Where the wall time goes

signoff runs every bench at every corner, temperature and sample as one job, one job a core, in the order of the `[[spec]]` rows, and the rows of the locked limits file come first. The vco, cpdac and model rows stand ahead of the loop rows, so the loop bench's three corners are jobs 28 to 30 of 45 and start only once 20 to 22 jobs ahead of them have ended. Each loop corner is a chain: the band search of six or seven ring runs one after another, the settling run beside the transistor run, the standby run after the first of those two ends, and the model comparison. We replayed that order on 8 workers with each job's CPU time from the run as its length. With a chain of 1,900 s (32 minutes) a loop corner the replay ends after 2,719 s, against the 2,781 s measured, and starts the loop corners 583 to 819 s into the check. So the loop chain sets the check's wall time and the 27 jobs ahead of it set its start.

signoff has no key for the order of the runs or for the cores of a command bench (`signoff help settings`, `signoff help spec`). `-j` sets the number of workers only. The loop bench runs two ngspice processes and the flow three threads on the one core that signoff counts for each.

Each planted fault runs its row in a copy of the project with `-j` of 8 cores over 4 faults, so 2 cores. The divider fault runs its row's six cases (three corners at both temperature ends) in three rounds of about 280 s, which matches the 909 s of the faults. The other three faults run one bench each (the model bench at tt, the logic bench, and the filter bench at three corners), about 40 to 330 s a run, and their cores are not lent to the divider fault.

### Changes

- The divider fault is judged by a new row, `divider_crossing_typical`: the same figure and limit at tt, at both temperature ends. Its two cases run side by side on the fault's two cores. The fault fails it with 1 of 18 periods wrong at each end (see the table), as the design review gives for the full row at tt. The clean check runs no more than before, because the new row's two cases are the full row's, and `divider_crossing` still holds every corner. This is the pattern of the DAC sign fault's `jitter_typical` row.
- The cpdac bench's nominal run takes Kvco from the three ring runs that the loop bench's search ends with (the band at vdd/2 and 0.1 V either side), at the band that search picks at the corner (51 at tt, 60 at ss_hot, 41 at ff_cold), and runs the search only where that band does not reach 960 MHz between its two outer runs. The decks are the loop bench's own, so the fit is the search's to the last digit where the band is right.

### Before and after

| Figure | Before | After | Run |
|---|---|---|---|
| cpdac band, tt / ss_hot / ff_cold | 51 / 60 / 41 | 51 / 60 / 41 | `loop.ring_gain` and `cpdac.ring_gain` by hand, schematic ring |
| Kvco at the target, MHz/V, tt / ss_hot / ff_cold | 351.7 / 263.5 / 475.4 | 351.7 / 263.5 / 475.4 | same |
| CPU of the band and fit runs, ss_hot / ff_cold | 212 / 227 s | 84 / 90 s | same |
| The nominal run's 46 figures at tt up to its comparator step, among them `icp_code`, `offset_fc`, `trim_up`, `trim_dn` and `gain_error_pct` | 27, -0.3818 fC, 23, 26, 2.692 % | the same, all 46 | `signoff sim signoff/runtilesynth.toml cpdac --corner tt --samples 0`, extracted `cpdac` |
| `ref_spur` at tt | | -77.02 dBc | `benches/cpdac.py --corner tt` by hand, extracted `cpdac` |
| Nominal run at tt, `cpu_s` | | 694 s (comparator 307 s, spur 72 s) | same |
| `divider.crossing_errors` with the divider fault, tt at -40 / 125 °C | | 1 / 1 of 18 (381 and 295 CPU s) | `benches/divider.py --corner tt --temp T` by hand on a copy with the patch applied, schematic |

Both `signoff sim` runs of the cpdac bench were stopped in the comparator step by the bench's 45-minute limit, on a machine that carried 15 to 24 runnable processes on 8 cores, so `ref_spur` comes from a run by hand of the changed bench, and the comparator and spur steps take the same Kvco, pump code and trims as before. The fit parameters at ss_hot and ff_cold (f0, k1 and k2 of the parabola) agreed to all printed digits, so the rest of the nominal run is the same there as well.

With that load the CPU seconds here read high against the `.ci/run`, and only the pairs in one row compare.

### Tried and not taken

- A 1 ns step limit on the loop bench's settling run in place of 200 ps. Over its first 400 ns at tt (the bench's deck, run alone) the time points fell from 5,929 to 4,775 but the CPU went from 230 to 236 s. More than half of the time points (3,228) are shorter than 20 ps and lie in the first half of each reference cycle, at the reference's edges and the PFD, pump and DAC pulses, where the transistors set the step. The limit binds only where nothing switches, mostly from 10.5 to 19 ns of the 20 ns cycle, and the fewer, longer steps there saved no CPU. The ring's phase at 400 ns moved by 0.011 cycles. The settling run keeps its 200 ps.
- A coarser pseudo-transient step in the divider bench's ring deck (10 ns in place of 1 ns over its 5 us): 43.6 against 45.8 s at tt, within the noise.
- 25 steps a clock period in place of 50 in the divider run: 56.3 against 72.5 s over its first 60 periods at tt. The row is a timing margin at 1.10 times the top band, and the tool notes' 50 steps a period stay for it.

### Expected CI after these changes

| Bench | At 613f34d (s) | Expected (s) |
|---|---|---|
| `loop`, three corners | 6,969 | 6,969 |
| `cpdac`, three nominal runs and fifteen samples | 4,893 | about 4,500 |
| `flow` | 2,854 | 2,854 |
| `divider`, six cases | 1,705 | 1,705 |
| `divider` under its fault | about 1,700 (six cases) | about 570 (two cases) |
| `vco`, six cases | 1,506 | 1,506 |
| `model`, three corners | 962 | 962 |
| `chargesense`, three corners | 463 | 463 |
| `logic` | 270 | 270 |
| `filter`, three corners | 110 | 110 |
| Faults, wall time | 909 | about 400 |

The cpdac nominal runs lose about 130 s each and the divider fault four of its six cases (about 280 s each), so the CPU falls by about 1,500 s to about 350 CPU minutes, still far over 200. The faults' wall time falls to that of the longest remaining fault, the DAC sign fault's `make netlist` and model bench at tt (about 6 minutes), so the run should end after about 55 minutes against 63. The loop chain and its late start are unchanged, because the loop bench's search, the order of its runs and the row order are not part of these changes.

What more it would take:
- In the loop bench, the same band table for its own search (three ring runs in place of six or seven, about 130 s off each corner's chain) and the standby run beside the other two rather than after one of them.
- A look at the flow (2,854 s) and at the cpdac mismatch runs (about 166 s each), which we did not make. In the nominal run at tt the charge model's 36 pulses took 102 to 109 s and the comparator's threshold search 99 to 103 s, and a mismatch run holds both.

## At 48c10e6: time points of the cpdac, divider, vco and chargesense benches, and the faults

The `.ci/run` at 613f34d gave about 4,900 CPU s to the cpdac bench, 1,700 s to the divider bench and 570 s more to its fault, 1,500 s to the vco bench, 960 s to the model bench and 420 s more to the DAC sign fault, 460 s to the chargesense bench, and 110 s to the filter bench and again to the holder fault. We looked in each of these for time points, step limits, tolerances and set-ups that no figure needs, with ngspice's `rusage all` after each run for time points, rejected points and Newton iterations. The runs below were made by hand on a machine that carried 7 to 8 runnable processes on 8 cores, and the charge model's transient of 18 pulses read 40.9 to 56.5 CPU s in four runs in one process, so only large changes show in CPU seconds and we give the time points beside them. Every run is on the schematics, with the extracted `cpdac` where a bench holds it.

### cpdac

Runs of `python3 benches/cpdac.py --corner tt` and `--corner tt --seed 1` at 48c10e6 gave these CPU seconds by step.

| Step | Nominal run | Seed 1 |
|---|---|---|
| Band, Kvco and pump rule (the loop bench's decks) | 106 | |
| Charge model, 36 pulses (`model_cpu_s`) | 133 | 129 |
| Comparator threshold (`offset_cpu_s`) | 135 | 135 |
| LMS and zero fraction | 5 | 5 |
| Gain and DC cross-check | 25 | 28 |
| Comparator on transistors (`comparator_cpu_s`) | 436 | |
| Spur (`spur_cpu_s`) | 79 | |
| `cpu_s` | 919 | 297 |

Nearly all of this goes to switching events, at which the transistors set the time step at `reltol=1e-4` and `chgtol=1e-16`, and not to the step limits:
- The charge model's transient of 18 pulses took 4,859 time points (865 of them rejected) and 14,246 Newton iterations. About 90 points fall within 0.5 ns of each pulse edge, and the 100 ps limit binds only in the tails, at 10 points a ns. A transient of one whole-polarity pulse took about 330 points and 1,170 iterations, 178 of them its operating point.
- A step of the threshold search (29 ns) took about 1,160 points, 380 of them in the 3 ns of the zeroing and 360 at the strobe and decision. The 0.2 ns limit binds on about 120 points. The power-up (100 ns) took 914 points and 15 CPU s.
- On the nominal circuit, a comparator cycle took 2,200 to 3,400 points and 51 to 58 CPU s (az about 370 points, the divider edge with its pump and DAC pulses about 460, strobe and decision about 600), and the power-up 946 points and 27 CPU s. The 40 ns that the trims get after they change cost about 200 points each, three times in the six cycles.

The LMS answers 1,250 sample cycles with the sign of each one's net charge, built from the model's charges and the threshold. A net charge came within 0.0026 fC of zero in the nominal run at tt, so a change of the model's charges or of the threshold by 1e-5 of their size can turn a decision, and the trims at the last edge, which wander over 2 to 5 codes, then move the judged `gain_error_pct` by whole steps. So the charge model and the threshold must stay as they are to their last digits. We tried:
- A 1 ns step limit on the pulses in place of 100 ps: the charges moved by 0.005 to 0.3 % (the source cell of 1 LSB from 1.0143 to 1.0177 fC) and the transient took 45.6 against 44.2 CPU s. Not taken.
- `noopiter` on the charge circuit, which skips the direct Newton pass that fails after 100 iterations before gmin stepping finds each operating point: the charges moved by up to 6e-5 (a source cell from 14.1688 to 14.1697 fC). Not taken.
- Saving only `time` and the held source's current in the charge circuit: the charges were the same to 12 digits, and the CPU could not be told apart from the load's spread. Not taken.

The comparator's cycles and the spur run after the LMS, and their figures are decisions and a spur. Starting the comparator's circuit at the first check's trims would save one of the three trim settlings, about 3 % of that step, and these steps will be reworked with the comparator's new front end, so we left them alone. The cpdac bench is unchanged.

### divider and chargesense: the top band's ring run

The ring run that measures the top band (band 63 at VDD - 0.3 V, under the core's load) was stepped for 2.4 GHz, the fastest ring of any corner, which is 73 steps a period at tt and 104 at ss_hot against the 50 that the tool notes ask for. It is now stepped for the top band expected at its corner with 4 % to spare, 1.72 GHz at tt and 1.22 GHz at ss_hot, and for 2.4 GHz at ff_cold and any other corner. A ring that comes out faster than its bound runs again at 1.05 times its frequency. The chargesense bench measures its top band with the same function.

How finely the top band is read, from the tt, −40 °C deck run by hand at three steps: 1640.27 MHz at 50 steps a period, 1641.11 at 73 and 1641.44 at 146. So 50 steps read 0.07 % low, and we take 0.1 % as the top band's resolution.

| Case | Ring run before | Ring run after | Bench before | Bench after |
|---|---|---|---|---|
| divider, tt, −40 °C | 2,180 points, 46.7 s, 1641.1 MHz | 1,567 points, 41.5 s, 1640.4 MHz | 375 s, clock 1805.2 MHz, 0 of 18 wrong | 357 s, clock 1804.4 MHz, 0 of 18 wrong |
| divider, ss_hot, −40 °C | 2,180 points, 137.0 s, 1154.5 MHz | 1,118 points, 99.7 s, 1153.9 MHz | | 452 s, clock 1269.3 MHz, 0 of 18 wrong |
| divider, ss_hot, −40 °C, pseudo-transient at 10 ns | | 1,118 points, 56.9 s, 1153.9 MHz | | 385 s, clock 1269.3 MHz, 0 of 18 wrong |
| divider, ss_hot, 125 °C | 2,180 points, 41.7 s, 1166.1 MHz | 1,118 points, 28.7 s, 1165.3 MHz | | 345 s, clock 1281.8 MHz, 0 of 18 wrong |
| divider with the `divider_set` fault, tt, −40 °C | | 1,567 points, 30.0 s, 1640.4 MHz | | 304 s, 1 of 18 wrong |
| divider with the `divider_set` fault, tt, 125 °C | | 1,567 points, 36.6 s, 1651.3 MHz | | 350 s, 1 of 18 wrong |
| chargesense, tt | 2,180 points, 1646.6 MHz | 1,567 points, 1645.8 MHz | 236 s | 280 s |

The divider rows are `python3 benches/divider.py --corner C --temp T` (before at 48c10e6, after at 34bbb78, and the row with the 10 ns pseudo-transient at 00a9099, whose divider deck differed from that at 34bbb78 only in the clock's period, 0.787861 against 0.787863 ns). The ring runs before are decks run alone with ngspice: the before run's own deck at tt, and the after run's deck at the old step at ss_hot. The fault's row is the same command on a copy of the project with `tests/faults/divider_set.patch` applied. The chargesense rows are `python3 benches/chargesense.py --corner tt`, whose CPU seconds are within the load's spread of each other. At ss_hot, −40 °C most of the ring run went to its operating point, which the next paragraph takes up.

The ring deck finds its operating point with `optran`. Where dynamic gmin stepping finds it (tt at −40 °C and ss_hot at 125 °C, about 350 iterations) the pseudo-transient does not run. At ss_hot, −40 °C gmin and source stepping fail, and the pseudo-transient then runs its 5 µs, which at 1 ns steps took about 10,000 of the ring run's 17,700 iterations. It now takes 10 ns steps. Run alone with ngspice at the new transient step, the ring run took 8,540 iterations and 44.5 CPU s against 17,683 and 116.5 s, and read 1153.872 MHz against 1153.870 MHz. At tt, −40 °C the ring's waveform stayed the same to every digit. The deck's operating point alone, run by hand at 00a9099, came from dynamic gmin stepping at tt, 125 °C and at both ends of ff_cold, so the pseudo-transient runs at ss_hot, −40 °C alone, and the ff_cold cases, whose ring keeps its 2.4 GHz step, are unchanged.

In the chargesense bench every judged figure kept its printed digits at tt (`decision_ns` 1.609, `margin_ns` 15.4, `pulse_margin_ns` 2.141, no wrong decision or hold error). The top case runs at the slightly slower top band, so `top_window_ns` went from 17 to 17.01, `top_next_pulse_ns` from 5.997 to 6 and `top_decision_ns` from 1.607 to 1.608, within the top band's 0.1 % and the 2 ps to which a decision time is resolved (below).

### Tried and not taken

- The chargesense bench's low case (a ratio of 9 at 500 MHz) runs at its 20 ps step limit, 100 steps a ring period. At 40 ps (50 steps) it took 7,526 time points and 77.6 CPU s against 13,603 and 111.8 s at tt (`chargesense.deck` by hand at 48c10e6). Against a run at 10 ps, the decision times at 20 ps were off by 1.2 to 2.3 ps and at 40 ps by up to 4.3 ps. `low_decision_ns` kept 1.609 at tt but went from 2.795 to 2.8 ns at ss_hot, and at ss_hot the low case's decision sets `pulse_margin_ns`, so the step stays at 20 ps.
- The vco bench's wake runs are stepped for 0.8 GHz (band 0) and 2.4 GHz (band 63), 118 and 80 steps a period at tt, −40 °C. Stepped for 1.05 times the bands' frequencies from the same bench's sweep, they took 23.8 and 31.9 CPU s against 35.8 and 52.8 s, but `wake_b0_0p02pct_ns` went from 14.2 to 26.0 ns, because at about 50 steps a period the periods scatter by more than the 0.02 % to which the wake is timed (`python3 benches/vco.py --corner tt --temp -40` at 48c10e6 against a changed `vco.wake_check` by hand). In the same vco run the band sweep took 153 s, the speed check 96 s and the wake runs 89 s of 337 s.
- The divider's ring deck's `optran` tries gmin and source stepping before its pseudo-transient. With both skipped at ss_hot, −40 °C, the pseudo-transient itself failed on a time step too small. A vco bench ring deck at the same corner and temperature (bands 0, 1, 31 and 32 at the window's bottom, run by hand) found its operating point by dynamic gmin stepping in 240 iterations, so the divider's deck alone meets this.

### Faults

The holder fault (`holder_switch`) ran the filter bench at all three corners for `standby_tap_error`. It is now judged by a new row, `standby_tap_error_typical`, the same figure and limit at tt, as the DAC sign and divider faults are. With the fault applied to a copy of the project, `python3 benches/filter.py --corner tt` gave `standby_tap_error_pct` 17.45 % against 0.15 % in 39 CPU s, so the fault still fails. The clean check runs nothing more, because the new row's run is the tt run of `standby_tap_error`, and that row still holds every corner. The fault's reruns fall from three filter runs to one, about 80 CPU s less.

The divider fault gains the ring's cut at tt (1 of 18 wrong at −40 °C after the change, see above). The DAC sign fault reruns the model bench at tt and the lock-window fault the logic bench, and neither bench changed.

### Expected CI after these changes

| Bench | At 613f34d (s) | Change (s) |
|---|---|---|
| `cpdac`, three nominal runs and fifteen samples | 4,893 | none |
| `divider`, six cases | 1,705 | about −115 (tt about −10 a case, ss_hot −13 at 125 °C and about −80 at −40 °C, ff_cold none) |
| `divider` under its fault, two cases at tt | about 570 | about −20 |
| `vco`, six cases | 1,506 | none |
| `model`, three corners, and under the DAC sign fault | 962 and about 420 | none |
| `chargesense`, three corners | 463 | about −25 (the ring run at tt and ss_hot) |
| `filter` under the holder fault | about 110 | about −75 (two of its three runs) |

So these changes take about 235 CPU s, about 4 CPU minutes, off a run of about 426, and the cpdac, vco and model benches are where they were. The time in those three benches goes to switching events that the figures need at their present tolerances. What is left to try:
- An operating point for the divider's ring deck at ss_hot, −40 °C that does not pass through failing gmin and source stepping, which still take about 3,500 iterations there.
- Fewer comparator cycles or one trim settling fewer, once the comparator's new front end is in.

## At c7bf0f0: the loop bench's chain, its band search and its quiet runs

A loop corner ran as a chain: the band search of six or seven ring runs one after another, the pump current, the settling run beside the transistor run, the standby and wake runs side by side, and the model's DAC and filter decks. At tt the bench by hand at 48c10e6 took 1,799 s from start to end, of which 195 s went to the search and the pump, 1,450 s to the settling run, 105 s to the standby and wake runs and 48 s to the block decks. The settling run sets the length of the chain, and everything after it waited for it.

### Changes

- The search starts from the band that it found before at the corner (51 at tt, 60 at ss_hot, 41 at ff_cold) and runs that band and both its neighbours side by side. Where the target lies between the two neighbours, no other band can lie nearer it, so the search ends there. Elsewhere, at another corner or once the ring's bands move, it searches from bands 32 and 63 as before, with those two side by side. The two fit runs at 0.1 V either side also go side by side. That is five ring runs in two rounds in place of six or seven in a row. Each ring deck is the one the search ran before, so the band and the fit come out the same to the last digit. The cpdac bench takes the same table of bands.
- The standby and wake runs start beside the settling and transistor runs, since only the standby fraction needs the locked power and it is taken once both are done. The model's DAC and filter decks take the first place that comes free. A corner's chain is then the search, the pump current and the settling run.
- The bench runs at most four ngspice processes at a time (`--jobs`, 4 unless given): three in the search's first round, four while the standby and wake runs go beside the two loop runs (about a minute), then three while the block decks run, and two or one after that. The cpdac and power benches, which call the same search, keep one ring run at a time.
- The standby and wake runs have a step limit of 200 ps in place of 50 ps. The ring is stopped in standby, and the wake currents settle over tens of nanoseconds. The truncation error control still shortens the steps at the edges of the reference and `en`.

The settling and transistor decks are unchanged, so every figure they give stays as it was.

### Figures and CPU by corner

Every whole run here is `python3 benches/loop.py --corner C --dir ...` by hand with the schematic leaves (`cpdac` as schematic), on the shared machine, with `--jobs 2` after the change (the bench before it ran two processes at a time). At tt the whole bench ran before, at 48c10e6 (the bench as on 7328d0e), and after, at c7bf0f0. At ss_hot and ff_cold the bench ran whole at 5a32140 and 79b1d38, which held the changes above and a transistor run with `xtrtol=7` (see below). Their search, settling, standby and wake runs are those of c7bf0f0, and their settling decks were the same to the byte as the ones that 48c10e6 writes from the same ring runs. The transistor deck of 48c10e6 and c7bf0f0 was then run by hand in a copy of each run folder and read by the bench's own functions. The standby and wake runs with the 50 ps step ran at tt only.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `band`, `icp_code` | 51, 27 | 60, 39 | 41, 16 |
| `lock_ppm` | 26.1538 | 31.5239 | 9.21192 |
| `settle_us` | 1.06007 | 1.12009 | 1.04006 |
| `check_count_errors` | 0 of 9 | 0 of 9 | 0 of 9 |
| `check_correction_right` (`check_vctrl_change_mv`) | 1 (+11.4918) | 1 (+18.6372) | 1 (+6.66235) |
| `power_mw` | 2.69152 | 2.11617 | 3.57776 |
| `step_error_settle_pct` | 1.366 | 1.707 | 1.659 |
| `step_error_check_pct`, `step_error_pct` | 13.79 | 12.81 | 15.05 |
| `standby_current_ua`, 50 ps step | 50.67 | | |
| `standby_current_ua`, 200 ps step | 50.67 | 65.65 | 50.69 |
| `standby_fraction`, 50 ps step | 0.02259 | | |
| `standby_fraction`, 200 ps step | 0.02259 | 0.03536 | 0.01785 |
| `wake_up_ns`, `wake_down_ns`, `wake_comparator_ns`, 50 ps step | 276.2, 230.7, 41.97 | | |
| `wake_up_ns`, `wake_down_ns`, `wake_comparator_ns`, 200 ps step | 276.2, 230.6, 42.02 | 302.2, 237.2, 42.38 | 272.5, 230.9, 39.53 |

The figures from the settling and transistor runs are the same before and after, and every row is met at every corner. At ss_hot and ff_cold the standby fraction is taken against the locked power of the `xtrtol=7` run (2.11619 and 3.57837 mW), which differs from the figure above in the fifth digit. At tt every block's standby current agreed to the four printed digits with both steps, except the PFD's 0.002935 against 0.002938 µA, and the settled wake currents moved by 0.01 µA in 43.4 µA.

| Run, CPU s | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| Band search and pump current (wall) | 195 (six ring runs in a row) | 63 (five, two at a time) | 97 | 111 |
| Settling run (`settle_cpu_s`) | 1,426 | 1,331 | 1,232 | 1,209 |
| Transistor run (`check_cpu_s`) | 939 | 899 | 824 | 895 |
| Standby run (`standby_cpu_s`) | 104 | 43 | 56 | 30 |
| Wake run (`wake_cpu_s`) | 103 | 21 | 27 | 18 |
| DAC and filter decks of the model (wall) | 48 | 32 | 54 | 38 |
| Whole bench (`cpu_s`) | 2,816 | 2,432 | | |
| Start to end (wall) | 1,799 | 1,399 | | |

The transistor runs at ss_hot and ff_cold are the runs by hand. At tt the unchanged settling and transistor runs took 95 and 40 s less after than before, which is the machine's load, so about 240 of the 384 CPU s saved there come from the machine rather than the change. With `--jobs 2` the standby, wake and block runs waited for the transistor run's place. With the four places that the bench takes under signoff, which we did not run, the search should take two rounds of about 30 s, and the chain is the search, the pump and the settling run, about 1,300 to 1,500 s a corner against about 1,800 s before.

### Tried and not taken

XSPICE lowers ngspice's `trtol` from 7 to 1 in every deck that holds an A device, whatever the deck sets, so the `trtol` tried in the settling run before had no effect. `xtrtol` sets the value that XSPICE uses.

In the transistor run, over its first 45 ns at tt, `xtrtol=7` cut the Newton iterations from 9,609 to 7,707 and the rejected time points from 342 to 2. Against the same deck at 100 steps a ring period, the ring's edges lay 30.5 ps late at 45 ns with `trtol` 1 and 30.1 ps with 7, within 1.3 ps of each other. Whole, it cut `check_cpu_s` from 939 to 676 s at tt, from 824 to 633 s at ss_hot and from 895 to 627 s at ff_cold. But its figures moved:

| Figure, `trtol` 1 / 7 | tt | ss_hot | ff_cold |
|---|---|---|---|
| `check_ring_lag_mean_ps` | 784.173 / 785.856 | 890.152 / 895.471 | 771.447 / 804.731 |
| `check_phase_error_start_ps` | 1224.84 / 1223.5 | 1361.21 / 1360.89 | 1250.05 / 1258.24 |
| `check_vctrl_change_mv` | 11.4918 / 11.574 | 18.6372 / 18.8611 | 6.66235 / 7.30599 |
| `step_error_check_pct` | 13.79 / 13.93 | 12.81 / 13.15 | 15.05 / 15.34 |
| `power_mw` | 2.69152 / 2.69159 | 2.11617 / 2.11619 | 3.57776 / 3.57837 |

At ff_cold the ring's mean lag moved by 33 ps, as much as the 50 steps a period leave at tt, and the agreement with the model fell at every corner. We have no reference at ff_cold to say which is nearer, so the transistor run keeps `trtol` 1.

The other attempts were made on the bench's own decks at tt, by hand with the schematic leaves: the settling deck over its first 200 ns from the run's preset, and the DAC, standby and wake decks whole.

| Settling run | Newton iterations | Rejected points | Against the reference |
|---|---|---|---|
| As it is (`trtol` 1) | 16,944 | 811 | ring phase within 0.0017 cycles, cycle means of `vctrl` within 0.09 mV |
| `xtrtol=2` | 14,128 | 572 | 0.0097 cycles, 0.36 mV |
| `xtrtol=3` | 12,983 | 465 | 0.0040 cycles, 0.11 mV |
| `xtrtol=7` | 10,475 | 235 | 0.031 cycles, 1.08 mV |
| Logic and threshold bridges with 200 ps edges | 17,901 | 812 | 0.0020 cycles, 0.17 mV |

The reference is the same 200 ns at `reltol=1e-4` (37,189 iterations). In the settling run the truncation error, not the 200 ps limit, sets the steps, so `trtol` sets the error, and every value above 1 drifted further from the reference than the run as it is. The settling run keeps `trtol` 1 and its 20 and 200 ps steps.

- A step limit of 50 ps in place of 10 ps in the model's DAC deck (43 against 14 CPU s) moved its pulse charges by 0.6 to 1.8 %, so the deck keeps 10 ps.
- A step limit of 500 ps in the standby run dropped the PFD's standby current from 0.0029 to 0.0006 µA, and in the wake run moved the wake times by 0.4 ns, so both runs take 200 ps.

Not changed: the 25 ns before release in both loop runs and the transistor run's length, which belong to what those runs show.

### Expected CI after these changes

The standby and wake runs lose about 60 to 80 s each a corner and the search one ring run (about 30 s), so the loop bench takes about 500 CPU s less in all. Each corner's chain loses about 300 s (5 minutes), the search's rounds and the standby, wake and block runs that followed the settling run, so the check should end about 5 minutes earlier. The settling run, at 1,200 to 1,530 s a corner, is still the chain, and the loop bench still holds about 6,500 to 7,500 CPU s of CI.

## The clean-clone run at adc328f

One `.ci/run` on a clean clone at adc328f (the loop bench's chain and search, the correction read on C1, the divider's ring step, the holder fault's row and the flow's Metal2 adjustment on three threads), with `CI=true` and an empty HOME, ended with exit 0 after 66 minutes on 8 cores and 439 CPU minutes (26,180 s user and 140 s system time). `signoff/cpdac.toml` gave SIGNOFF PASS and `signoff/runtilesynth.toml` SIGNOFF OPEN, with `dac_gain_error` and `holder_mismatch` failing as listed in `signoff/pending`. The spec check took 3,438 s and the faults 386 s (4 of 4 caught).

| Bench | At 613f34d (s) | At adc328f (s) |
|---|---|---|
| `loop`, three corners | 6,969 | 8,078 |
| `cpdac`, three nominal runs and fifteen samples | 4,893 | 6,951 |
| `vco`, six cases | 1,506 | 2,684 |
| `divider`, six cases | 1,705 | 2,133 |
| `flow` | 2,854 | 1,968 |
| `model`, three corners | 962 | 1,381 |
| `chargesense`, three corners | 463 | 709 |
| `logic` | 270 | 393 |
| `filter`, three corners and fifteen samples | 110 | 237 |
| Faults: divider, DAC sign, lock window, holder | 909 s of wall time | 652, 490, 303 and 45 |

The loop bench's runs printed these CPU seconds.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Settling run | 1,448 | 1,378 | 1,455 |
| Transistor run | 1,146 | 829 | 969 |
| Standby run | 48 | 41 | 46 |
| Wake run | 33 | 28 | 32 |
| Whole bench | 2,701 | 2,474 | 2,903 |

- The flow fell by about 900 s, and the standby and wake runs by about 60 s each a corner, as the runs by hand gave.
- The vco, cpdac, model and chargesense benches run the same decks as at 613f34d, yet took 40 to 80 % more CPU. The machine carried 11 to 13 runnable processes on 8 cores for most of the check, since the loop bench runs four ngspice processes and the flow three threads in one place each. We take the rise to come from that load and from this machine, and have not separated the two.
- The loop corners started about 15 minutes into the check, after the vco, cpdac and model runs that the order of the locked rows puts first, and their settling runs set the end of the check. So the wall time stayed at 66 minutes against 60.

This is the third recorded attempt at the budget since the drawn pump, the comparator and the flow went in, and `ci_cpu_minutes` and `ci_wall_minutes` stand in `signoff/pending` with these figures. What is left, with its expected gain:
- `trtol` 7 in the transistor run, 190 to 270 s a corner, once a run at 100 steps a ring period at ff_cold shows which setting is nearer.
- The cpdac mismatch runs' charge model and threshold search, about 260 s each, with the comparator's new front end.
- A load that matches the cores: the loop bench's four processes and the flow's threads against signoff's one place each.

## The run at 65269c9

The loop bench gained the closure run, which replays the sequencer's closure on the whole core for two reference cycles after the release. It runs beside the settling run in the bench's pool, so it adds CPU and no wall time. The `.ci/run` on a clean clone at 65269c9 took 58 minutes on 8 cores and 389 CPU minutes (23,350 s), with no other simulation of ours running beside it. Its benches printed these CPU times.

| Bench | CPU (s) |
|---|---|
| `loop`, three corners | 8,429 |
| `cpdac`, three nominal runs and fifteen samples | 5,202 |
| `divider`, six cases | 1,987 |
| `vco`, six cases | 1,914 |
| `flow` | 1,799 |
| `model`, three corners | 1,221 |
| `chargesense`, three corners | 768 |
| `logic` | 305 |
| `filter`, three corners and fifteen samples | 202 |
| Faults: divider, DAC sign, lock window, holder | 592, 406, 268 and 42 |

| Loop run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Settling run | 1,369 | 1,300 | 1,364 |
| Transistor run | 862 | 746 | 1,084 |
| Closure run | 325 | 271 | 333 |
| Standby run | 43 | 40 | 41 |
| Wake run | 29 | 27 | 27 |

The cpdac and vco benches took 25 and 29 % less than at adc328f with the same decks, the model bench 12 % less, and the whole run 50 CPU minutes less, so the load of the machine moves these figures by more than the closure run adds. The wall time met its 60 minutes here, after 66 minutes at adc328f.

