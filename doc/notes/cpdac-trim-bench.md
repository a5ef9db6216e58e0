# cpdac trim bench

The `cpdac` bench (`benches/cpdac.py`) measures the pump and the DAC on transistors at DC, runs the sign-LMS RTL against those currents, and reports the trimmed DAC gain against the pump and the pump's UP/DN mismatch. The nominal run of a corner also measures the charge gain of short pulses, puts two sample comparisons through the charge comparator and measures the reference spur. Every measurement of a run is made on circuits loaded once in libngspice inside the bench, so a mismatch run's draw is the same for all of them.

The trims that this bench reports come from the logic converging against transistor-measured currents. They are not the result of the logic converging against the comparator's decisions on transistors. The bench prints this on every run.

## Design

### Currents at DC

The current circuit holds bias, pump and DAC (the extracted cpdac under signoff, and by hand as well), with `vcp` held at VDD/2 by a source whose current is the measurement. `up`, `upb`, `dn`, `dnb` and the fourteen cell inputs `src0..6`, `snk0..6` come from kit buffers driven by level sources, and the trims are levels. Each reading is an `op` after `alter`s of those sources, less the idle current with every switch off. A run takes 35 operating points:

| Reading | Points |
|---|---|
| Idle, UP, DN | 3 |
| Each of the seven cells of each polarity at trim 32 | 14 |
| All seven cells of each polarity at trim 0 and at each single trim bit | 14 |
| Codes 8 and 32 of each polarity at the converged trims | 4 |

Cell k is driven by code bit k, as the encoder drives it (four unary cells of 8 LSB, then 4, 2 and 1). The DAC current of any word and trim then follows by superposition, because the cells add at a held `vcp` and each trim bit adds its leg to the polarity's reference: the word's cells at trim 32, scaled by the whole polarity at the trim over the whole polarity at 32. The bench checks this against a direct `op` at the converged trims and prints the difference as `trim_model_error_pct`.

The nominal run sets `icp` by the loop bench's rule (the pump current at code 32 and Kvco from `loop.ring_gain`, so that Icp·Kvco/N matches the plan). Mismatch runs keep `icp` at 32 and skip the band search, because the gain error is a ratio of currents from the same `icp` mirror and the spur, which needs Kvco, is judged from the nominal run alone.

### Trim

The logic is `divider_logic` in Icarus under `benches/cosim/cpdac_lms.sv`, at N = 19, fraction 0.2, seeds 32 and 32 and the register's default step shift of 4. It runs for 40000 divider edges (1250 sample cycles). On a sample line the bench answers with the sign of the net charge that the cycle would leave on C2:

- the pump's charge, s·T·I_UP for s > 0 and s·T·I_DN for s < 0, with s of the divider edge (on the line before the sample line, since the trim's `s` runs one edge ahead), and
- the DAC's charge, M_DAC·T times the current of the sample line's word at the present trim (`trim_up` for sinks, `trim_dn` for sources), taken from the superposition above.

Cycles that the logic drops keep the last residue, as the comparator would hold it. The code/32 - s alignment has an RMS of 0.04 ring periods over the used samples of a run, as on the logic alone.

### Trimmed figures

At the converged trims the bench reads codes 8 and 32 of each polarity by `op`. Each polarity's gain is the DAC's increment between the two codes (24 LSB) against the pump's increment between pulses of 0.25 and 1.0 periods, so it is the same figure that the charge measurement below gives. `gain_error_pct` is the larger magnitude of the two, and `updn_mismatch_pct` is 200·(I_UP - I_DN)/(I_UP + I_DN) at mid-window and the run's `icp`.

### Nominal run only

- **Charge gain.** On the current circuit, one transient of 66 ns from the operating point gives eight pulses 8 ns apart: UP and DN pulses of 0.25 and 1.0 ring periods and DAC pulses of two ring periods at codes ±8 and ±32, all through the kit buffers with 50 ps ramps. Each pulse's charge is the integral of the holding source's current over its window, and the gains are formed as at DC (`charge_gain_error_pct`, `charge_gain_error_sink_pct`, `charge_gain_error_source_pct`).
- **Comparator checks.** A second circuit holds bias, PFD, pump with DAC, DAC drive, filter and comparator, with every timing input from a kit buffer. It powers up from zero in 10 ns with `uic`, and the filter's precharge then puts `vcp` and the R1-C1 node on the middle tap for 300 ns. Two sample cycles follow at the converged trims (s = +0.5 with a sink of 8 LSB, and s = -0.5 with a source of 8 LSB, each leaving about a quarter period of pump charge, ±10.6 fC at tt or about ±5 mV on C2). `comparator_agrees` counts those whose residue has the sign of the charge.
- **Spur.** On the same circuit, four reference cycles with the logic's last ratios and codes follow, and the 50 MHz amplitude of `vctrl` is taken over the last three after removing the drift as a line. `ref_spur_dbc` is 20·log10(Kvco·V50/(2·f_ref)).

The sample cycle of the checks follows the divider's timing (T one ring period, M_DAC = 2):

| Signal | Rises | Falls |
|---|---|---|
| `az` | E + 3T | E + 5T |
| `iso` | E + 4T | E+1 + 4T |
| `ref` | E - s(E)·T + 20 ns | 3 ns later |
| `div`, `dac_pulse` | E+1 = ref + s(E+1)·T | `dac_pulse` at E+1 + 2T |
| `strobe` | E+1 + 3T | E+1 + 4T |

The residue is read 0.2 ns before the divider edge that follows the comparison, where the logic reads it, because the comparator decides 1.8 to 5.4 ns after the strobe falls (its own note).

### Tolerances

The current circuit runs at `reltol=1e-4` and `chgtol=1e-16`, because the pulse charges are tens of fC and their increments decide the charge gain. The second circuit keeps the default `reltol` with `chgtol=1e-16`, because its checks leave several mV on C2 and its ripple is hundreds of µV. At tt the spur from four cycles at that tolerance (214.4 µV on `vctrl`, -62.28 dBc) lies 0.15 dB from four cycles at `reltol=1e-4` (210.9 µV, -62.43 dBc) and 0.74 dB below seven cycles at `reltol=1e-4` (233.5 µV, -61.54 dBc, `--reference-spur`). The count of cycles, not the tolerance, makes the difference. These three were hand runs of `benches/cpdac.py --corner tt --icp 26 --kvco 358.6`, extracted cpdac, schematic others with the filter netlist of 00:36.

### Transistor trim

`--transistor-trim` keeps the earlier mode for hand runs, in which every used sample cycle is simulated through the comparator on the second circuit at `reltol=1e-4`. It costs about 55 CPU seconds a sample cycle, so hundreds of cycles take hours, and in a mismatch run that circuit draws its own mismatch apart from the current circuit. We have not run this mode since the rework.

## Figures

Runs of `signoff sim signoff/runtilesynth.toml cpdac --corner C --samples 2 --out build/cpdac_dc/C -j 2` for C = tt, ss_hot and ff_cold, each the nominal run and mismatch samples 1 and 2. The cpdac is the merged extraction, and bias, PFD, DAC drive, filter and comparator are schematic (comparator netlist of 01:02, filter netlist of 01:46 with C1 switched at its plate). signoff refuses `--samples 1`, so each corner ran two samples. Samples 3 to 5 were not run.

| Nominal run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, Kvco (MHz/V), `icp` | 51, 358.6, 26 | 60, 267.6, 38 | 40, 458.9, 16 |
| UP and DN current (µA), `updn_mismatch_pct` | 42.19, 42.07, +0.27 | 54.86, 55.75, -1.61 | 34.00, 33.05, +2.84 |
| Sink and source LSB at trim 32, mean of 39 LSB (nA) | 703.8, 689.7 | 884.4, 900.5 | 591.6, 554.2 |
| `trim_up`, `trim_dn` | 28, 29 | 32, 30 | 23, 25 |
| Gain error after the trim, sinks and sources (DC) | +3.38, +3.73 % | +3.01, +2.98 % | +3.64, +2.29 % |
| `gain_error_pct` | 3.73 % | 3.01 % | 3.64 % |
| Charge gain error, sinks and sources | +2.05, +1.71 % | -2.63, +2.24 % | +5.81, -2.26 % |
| `charge_gain_error_pct` | 2.05 % | 2.63 % | 5.81 % |
| Checks: charge (fC) and residue | +10.61 → 0, -10.55 → 1 | +13.86 → 0, -14.08 → 0 | +8.53 → 0, -8.41 → 1 |
| `vcp` after the checks | 0.611 V | 0.577 V | 0.641 V |
| `comparator_agrees` | 0 | 1 | 0 |
| V50 on `vctrl`, `ref_spur_dbc` | 225.2 µV, -61.86 dBc | 450.0 µV, -58.39 dBc | 116.0 µV, -65.48 dBc |

| Mismatch run (`icp` 32) | tt 1 | tt 2 | ss_hot 1 | ss_hot 2 | ff_cold 1 | ff_cold 2 |
|---|---|---|---|---|---|---|
| UP and DN current (µA) | 51.56, 51.49 | 49.63, 49.67 | 47.42, 47.80 | 45.65, 46.10 | 64.49, 63.64 | 62.14, 61.46 |
| `trim_up`, `trim_dn` | 29, 28 | 31, 29 | 31, 29 | 32, 30 | 27, 28 | 29, 29 |
| Gain error, sinks and sources | +2.78, +2.52 % | +3.27, +2.66 % | +2.93, +2.97 % | +2.93, +3.06 % | +2.58, +3.44 % | +2.94, +3.38 % |
| `gain_error_pct` | 2.78 % | 3.27 % | 2.97 % | 3.06 % | 3.44 % | 3.38 % |
| `updn_mismatch_pct` | +0.13 | -0.08 | -0.81 | -0.99 | +1.33 | +1.11 |

The filter schematic changed while these runs went, and signoff netlists it at the start of each run. The tables hold the last run of each corner, all three on the same filter netlist. Earlier runs of the same command on earlier filters gave the same DC figures and trims, and V50 of 214.4 µV at tt (filter netlist of 00:36), 376.1 µV at ss_hot and 156.2 µV at ff_cold. The charge gain, on a circuit without the filter, differed between runs of the same deck in the third digit (2.050 and 2.046 % at tt, 5.813 and 5.808 % at ff_cold), which we have not explained. The first ff_cold run's sample 2 failed on a singular-matrix warning (see the failures below).

`trim_model_error_pct` lay within 0.1 % in every run, and `cal_fail` was 0. signoff judged `dac_gain_error` met on these samples (largest 3.27, 3.06 and 3.44 % at tt, ss_hot and ff_cold) and `ref_spur` met at all three corners.

Every gain error after the trim is positive and between 2.3 and 3.7 %, whatever the gain at trim 32 (the mean LSB against I/64 is +3 % at ss_hot, +5 to +7 % at tt and +7 to +11 % at ff_cold). The trims land between 23 and 32 and move by two to three codes over the last 10000 edges, so the LMS stops short of the balance point by about four codes (see the failures below). The charge gain at ff_cold (sinks +5.8 %) exceeds the 5 % of the specification's row although the DC figure (+3.6 %) meets it. We have not traced that difference between the pulse charge and the DC current of the same cells at the same trims.

The comparator gave the opposite sign at tt and ff_cold, and 0 for both checks at ss_hot. Its one agreement at ss_hot is not a working decision.

## CPU time

| CPU seconds | tt | ss_hot | ff_cold |
|---|---|---|---|
| Nominal run, whole | 430 | 404 | 469 |
| of which band search and pump rule | 225 | 236 | 257 |
| DC readings and LMS (`dc_cpu_s`) | 28 | 23 | 34 |
| Charge gain (`charge_cpu_s`) | 42 | 43 | 46 |
| Comparator checks with power-up and precharge (`comparator_cpu_s`) | 79 | 74 | 73 |
| Spur (`spur_cpu_s`) | 56 | 51 | 59 |
| Mismatch runs (`cpu_s`) | 35, 32 | 26, 20 | 29, 29 |

The charge gain, checks and spur take 177, 168 and 178 CPU seconds a nominal run. The band search of `loop.ring_gain` and the pump rule's two decks take about 240 more, so a nominal run costs about 7 CPU minutes, against the 2 to 3 that CI gives it. The 18 runs of the specification would cost about 3 × 7 + 15 × 0.5, or 29 CPU minutes. The mismatch runs fit.

## Failures met

**The residue was read before the comparator had decided.** The checks first read `residue` 0.6 ns after the strobe fell, which gave `comparator_agrees` of 0, 1 and 0 at tt, ss_hot and ff_cold with the netlist of 01:02 (the table above), because the comparator decides 1.8 to 5.4 ns after the strobe falls and the read found the previous decision. Read where the logic reads it, just before the next divider edge, the same netlist gave `comparator_agrees = 2` at all three corners, with the residue 1 for the positive charge and 0 for the negative (hand runs of `benches/cpdac.py --corner C --icp I --kvco K` with the band search's icp and Kvco, extracted cpdac, schematic others; trims, gains and charge gains as in the table).

**The `.ic` on `vcp` did not hold.** Without the precharge, `vcp` stood at 26 mV 5 ns into the power-up and at 30 mV after the checks, despite `.ic v(vcp)=0.6`. The kit's MIM capacitor is a subcircuit with a series resistor, so the `.ic` sets the node but not the plate, which starts at zero. We keep the precharge (23 CPU seconds at the checks' tolerance) before the checks.

**The LMS drifts slowly.** With noiseless decisions the requantizer's error (c/32 - s, RMS 0.04 of a period) outweighs the gain term near the median of |s|. In hand runs of `benches/cpdac.py --corner tt --seed 1` (the draw of signoff's sample 1, sinks about 6 % strong at trim 32, extracted cpdac), `trim_up` stayed between 31 and 35 for 12800 edges (gain error 6.9 % after the trim) and reached 26 to 31 after 28000 to 40000 edges (2.8 %). Even then each trim wanders by about three codes (2.4 %), so the count of 40000 edges is a fixed cost and not a settling point. At step shift 6, as the bench first ran, the trims wandered further.

**One transistor sample cycle cost about 55 CPU seconds.** The deck holds about 650 devices, mostly PSP through OSDI, at about 5 ms of device evaluation a Newton iteration, and the tolerance that fC charges need multiplies the 5 to 10 s of the default tolerance by about four. The hundreds of sample cycles that the trim needs would cost hours a run, against about 30 s that CI can give a mismatch run. This is why the trim now runs against DC currents.

**The default charge tolerance hid the signal.** ngspice's `chgtol` of 10 fC is larger than a sample cycle's net charge, and two passes on one circuit gave source gain errors of +16.6 and -11.1 %. Every circuit of the bench now sets `chgtol=1e-16`.

**DN charges did not repeat between passes on the filter.** Settled steps of the filter after DN pulses moved by up to 21 µV from pass to pass while UP and DAC steps held, and the ammeter's integral between pump and filter was not reproducible either. We did not trace it. The bench no longer measures charge on the floating filter; the charge gain is taken on a held `vcp`.

**The shared library reads no `.spiceinit`, the time step collapsed after a stop, and a stop landed short of its time.** The bench issues the `.spiceinit` lines as commands, ramps level sources 0.3 ns after a stop instead of stepping them, runs each stretch of stimuli without a stop, and writes stop times to twelve digits.

**A singular matrix voided a mismatch run.** Sample 2 at ff_cold stopped at its first operating point with `Warning: singular matrix: check node xbias.rr1`, although ngspice's gmin stepping completed and the point was sound. The bench now lets that warning stand only when the stepping completes in the same command.

**The band search lacked the ring's neighbours.** Under signoff the cpdac bench's netlist holds bias, PFD, cpdac, DAC drive, comparator, filter and ring, but `loop.ring_gain` runs the ring under its output buffer and divider. The bench adds `outbuf`, `div23`, `div23_first` and `tspc_dff` from the schematic netlists where the run's netlist lacks them, and prints which.

**The operating point failed with the comparator in the circuit.** The second circuit ramps its supply from zero with `uic`, so no operating point of the latches is solved. The current circuit holds no comparator or latch and solves its operating points directly.
