# cpdac trim bench

The `cpdac` bench (`benches/cpdac.py`) runs the sign-LMS RTL against the charge comparator on transistors, then measures the trimmed DAC against the pump, the pump's UP/DN mismatch and the reference spur, all on one loaded circuit.

## Design

The deck holds bias, PFD, pump with DAC, DAC drive, filter (with `iso` and `pre`) and comparator as transistors. `ref`, `div`, `dac_pulse`, `az`, `iso`, `strobe` and `pre` come from `sg13g2_buf_2` cells driven by PWL sources with 50 ps ramps, and the code and sign from `sg13g2_buf_1` cells. The trims and `icp` are levels. A 0 V source between the pump's output and `vcp` serves as an ammeter.

ngspice runs as a shared library inside the bench, so the circuit and its mismatch draw are loaded once. A single transient covers the whole run: it stops after each stretch of stimuli, the bench alters the sources, and the transient resumes. The supply ramps up from zero, so no operating point is solved, and the filter's own precharge puts `vcp` and the R1-C1 node on the middle tap for 300 ns before the trim and again before the final measurement. Nothing else holds `vcp`, because the ring is not in the deck.

The logic is `divider_logic` in Icarus under `benches/cosim/cpdac_lms.sv`, at N = 19, fraction 0.2, step shift 6 and seeds 32. The wrapper writes one line for each divider edge, and on a sample line it waits for the residue, which it holds until the next sample. The trim's `s` register runs one edge ahead of the divider, so the sample comparison at edge E+1 takes its `s` from the line of edge E-1. We checked this alignment on the logic alone: code/32 - s has an RMS of 0.04 ring periods at that lag and 0.56 to 0.69 at the neighbouring lags.

A sample comparison on transistors follows the divider's timing (T one ring period, M_DAC = 2):

| Signal | Rises | Falls |
|---|---|---|
| `az` | E + 3T | E + 5T |
| `iso` | E + 4T | E+1 + 4T |
| `ref` | E - s(E)·T + 20 ns | 3 ns later |
| `div`, `dac_pulse` | E+1 = ref + s(E+1)·T | `dac_pulse` at E+1 + 2T |
| `strobe` | E+1 + 3T | E+1 + 4T |

The residue is read 0.6 ns after the strobe falls, because the comparator's slave latch follows the falling edge. Marked cycles whose residue the logic drops (code and `s` of opposite sign, or `|s|` within the dead zone of the median) are not simulated, and the comparator's last residue stands. After a trim changes, its mirrors get 40 ns before the next sample. The run stops after a fixed number of divider edges.

At the trimmed codes the bench makes nine comparisons in one stretch after a fresh precharge, and leaves out the first (s = 0, code 0), which read apart from the rest in a pass we repeated: pump pulses of s = ±0.25 and ±1.0 periods with code 0, and DAC pulses of codes ±8 and ±32 (one and four unary cells) with s = 0. Each comparison is followed by 150 ns of quiet, in which R1 and R3 share its charge out over C1, C2 and C3, and its charge is taken as the step of the settled `vctrl`. Each polarity's gain is the increment of the DAC's step between the two codes over the increment of the pump's step between the two pulse widths, scaled by 24/32 over 0.75, so the filter's capacitance cancels, and charge that does not scale with the pulse (the PFD's reset pulse, switch injection) drops out, as it does from the LMS's median split. `gain_error_pct` is the larger magnitude of the two polarities, and `updn_mismatch_pct` compares the UP and DN increments. The same figures from the ammeter's integral are printed beside them (`ammeter_...`, and the pump currents `iup_ammeter_ua`, `idn_ammeter_ua`).

Under signoff the bench runs once for each corner without mismatch (no `SIGNOFF_SEED`, the corner's plain model libraries) and once for each of the five samples at tt, ss_hot and ff_cold (`SIGNOFF_SEED` 1 to 5, the kit's `_mismatch` libraries and `.option seed`). The spur row has no samples, and signoff judges it from the run without mismatch alone, so only that run measures it (checked with `signoff sim signoff/runtilesynth.toml cpdac --corner tt --samples 2` on a stand-in script that printed the spur only without a seed). By hand, `--seed N` writes the same mismatch header.

For the spur the bench runs seven reference cycles with the logic's last seven ratios and codes at the trimmed codes, and takes the 50 MHz amplitude of `vctrl` over the last six, after removing the drift as the line through the means of the first and last period. `ref_spur_dbc` is 20 log10(Kvco·V50/(2 f_ref)), with Kvco from the loop bench's band search near 960 MHz at the corner (`loop.ring_gain`). The same search sets `icp` by the loop bench's rule, in every run.

## Figures

Hand runs of `benches/cpdac.py`, schematic, with 320 divider edges (10 sample cycles) and the comparator netlist of 00:23 at tt and ss_hot and of 23:42 at ff_cold. Ten sample cycles are far too few to settle, the comparator gave 1 on every simulated cycle but the first at tt and ss_hot and on every one at ff_cold, and its sign is wrong (below), and the charges are not reproducible (below), so these figures show that the bench runs end to end and what it costs. They are not a trimmed result. These runs took the gain and the mismatch from the ammeter, before the settled steps replaced it.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Arguments | `--edges 320 --icp 26 --kvco 358.6` | `--edges 320` | `--edges 320 --icp 16 --kvco 458.9` |
| Band, Kvco (MHz/V), `icp` | 51, 358.6, 26 | 60, 267.6, 38 | 40, 458.9, 16 |
| Sample cycles, simulated | 10, 9 | 10, 9 | 10, 9 |
| Residues of the simulated cycles | 0, then 1 on all eight | 0, then 1 on all eight | all 1 |
| trim_up, trim_dn | 31, 36 | 31, 36 | 33, 36 |
| Gain error, sinks and sources | -9.1 %, +1.9 % | +0.3 %, +6.1 % | +14.1 %, +8.9 % |
| UP and DN current from the pulses, mismatch | 47.2 and 42.4 µA, +10.8 % | 53.2 and 53.5 µA, -0.5 % | 32.6 and 31.2 µA, +4.5 % |
| V50 on `vctrl`, ref_spur | 264 µV, -60.5 dBc | 364 µV, -60.2 dBc | 204 µV, -60.6 dBc |
| CPU of the trim, of the run | 414 s, 813 s | 468 s, 1061 s | 554 s, 951 s |

The tt and ff_cold runs take `icp` and Kvco from earlier nominal runs of this bench at the same corner (bands 51 and 40). The ss_hot run made its own band search and pump measurement. The ff_cold run ran its final comparisons one stop apart and its spur cycles one stop a cycle, before those became single stretches.

## CPU time

At the tolerances below a sample comparison costs about 55 CPU seconds (554 s for nine at ff_cold, with the power-up and the first precharge) and a charge comparison about 20. The deck holds about 650 devices, mostly PSP through OSDI, and ngspice spends about 5 ms evaluating them for each Newton iteration (rusage of a run at the default tolerance: 22.9 s of load time over 4475 iterations). A sample comparison then took 900 to 1700 iterations and 5 to 10 CPU seconds at the default tolerance, whichever of trap or gear, step limit (0.25 to 2 ns) or looser absolute tolerance we tried, and the tolerance the charges need (below) multiplies that by about four. 100 sample cycles (about 90 of them simulated), which the trims need from mid-scale, would cost about 85 minutes a run, and the 18 runs of the specification about 25 CPU hours, against 12 CPU minutes. The band search for Kvco and `icp` adds about 3 CPU minutes a run (ss_hot: 1061 s in all, against 468 s of trim and about 400 s of final comparisons and spur in the tt run).

## Failures met

**The shared library reads no `.spiceinit`.** Loaded by `ctypes`, libngspice ignored `SPICE_USERINIT_DIR` and the kit's PSP models were unknown. The bench now issues the lines of signoff's `.spiceinit` (or the kit's OSDI files by hand) as commands before the circuit.

**Trap rang in the quiet stretches.** With trap and a 2 ns step limit, `i(vmeas)` swung by ±20 to ±70 nA between the sample's edges and the first sample stopped with a time step too small at `xbias.nb`. The bench uses gear with a 1 ns limit.

**The time step collapsed at the bias nodes after a stop.** Gear runs still stopped with a time step too small at `xbias.nb` or `ib_amp`, at 451 ns and 768 ns into the trim, in runs where the bench stepped the code and trim sources with `alter ... dc` at the instant where the transient stood, and once during the final comparisons at tt, 0.7 ns after a resume at 1.447 µs. The codes and trims are now PWL sources that ramp 0.3 ns after a stop, and the final comparisons and the spur cycles each run as one stretch without a stop. A sample cycle still needs one stop, because its trims come from the residue before it.

**A stop landed short of its time.** `stop when time > T` with T written to six digits stopped the transient just before T, and the bench refused the run (`the transient stopped at 1.021e-06 s before 1.021e-06 s`). Stops are now written to twelve digits.

**The default charge tolerance hid the signal.** ngspice's `chgtol` is 10 fC, larger than a sample cycle's net charge (about 2 fC per 0.04 of a period). Two passes of the eight comparisons on the same loaded circuit at tt gave source gain errors of +16.6 and -11.1 % and DN charges at s = -1 of -37.1 and -42.2 fC. With `chgtol=1e-16` the passes agreed within 0.7 %, and with `reltol=1e-4` as well the pump increments gave 40.9 µA UP and 40.3 µA DN at `icp` 26, against 49 to 51 µA at the default `reltol`. The deck now sets both, at about four times the CPU time. We have not checked convergence beyond `reltol=1e-4`.

**The ammeter's charges were not reproducible.** At the same tolerances, the tt figure run (final comparisons in one stretch) gave 47.2 µA UP and 42.4 µA DN from the same pulse increments that gave 40.9 and 40.3 µA in the pass above, and a first pass right after a precharge gave 40.8 and 31.9 µA. We suspected the integration, since the ammeter's current is integrated by the trapezoid rule over gear's time points and the switching spikes of the pump and the DAC carry charges that cancel only if both sides of a spike are resolved alike. The bench now reads each comparison as the step of the settled filter instead, where the total charge on C1, C2 and C3 moves only with the pump's and the DAC's charge.

Two passes of the nine comparisons on one loaded circuit (a hand script on the bench's `Bench` class, schematic, comparator netlist of 00:23) compare the two methods:

| | tt, pass 1 | tt, pass 2 | ff_cold, pass 1 | ff_cold, pass 2 |
|---|---|---|---|---|
| Settled step, code +32 and -32 | -815.9, +922.1 µV | -816.1, +922.6 µV | -731.4, +776.4 µV | -731.5, +776.2 µV |
| Settled step, s = +1.0 and -1.0 | +969.2, -812.2 µV | +963.6, -824.8 µV | +773.2, -695.3 µV | +773.3, -673.9 µV |
| Settled step, s = -0.25 | -14.8 µV | -10.6 µV | -90.2 µV | -90.8 µV |
| Gain error sinks, sources (settled) | +6.3, -11.0 % | +7.1, -12.8 % | +13.8, -9.1 % | +13.7, -5.7 % |
| UP/DN mismatch (settled) | -26.5 % | -29.4 % | -15.5 % | -11.7 % |
| Gain error sinks, sources (ammeter) | +5.2, +3.7 % | +6.0, -1.2 % | +13.2, -5.1 % | +13.1, -2.5 % |
| UP/DN mismatch (ammeter), UP current | +0.9 %, 40.9 µA | -4.6 %, 40.6 µA | -7.5 %, 32.4 µA | -4.8 %, 32.4 µA |

The settled steps of the DAC repeat to 0.5 µV and those of UP pulses to 6 µV, but the DN pulses (divider edge first) move by up to 21 µV between passes, and the UP/DN mismatch of the two methods differs by 7 to 27 points. Both see the DN charge change from pass to pass while the UP and DAC charges hold, which points to a state in the pump's DN path that outlasts 150 ns (the DN tail node is steered to `vrep`, whose buffer the comment in `cpdac_tb.sp` says is overdriven while a pump branch is on). We have not traced it. Until the DN charge repeats, `gain_error_pct` (through the sources) and `updn_mismatch_pct` from this bench are not figures to sign against. A pass costs about 270 CPU seconds.

**The operating point failed with a newer comparator.** After the comparator netlist changed (23:42), gmin and source stepping both failed and `xbias.nb` went to NaN. The supply now ramps from zero in 10 ns with `uic`, and the bias starts up by itself within the 90 ns that follow.

**`vcp` sat off the window's middle.** With the operating point of a mismatch sample (seed 1 at tt), `vcp` started at 0.528 V despite its `.ic`, and ten sample cycles later the pump's UP and DN currents were measured with `vcp` at 0.42 to 0.45 V, where they differ by 22 %. The filter's precharge to the middle tap now runs before the trim and before the final comparisons, and the bench prints `vcp` during them.

**The comparator did not give the sign of the charge.** We put sample cycles with `s` of ±0.6 and no DAC code through the deck at tt (trims 32, a step of about ±13 mV on C2) with each comparator netlist we met.
- Netlist of 23:16: the residue read 0, 1, 1, 1 for +, -, +, - at tt, and 0, 0, 0, 0 in mismatch sample 1. The last stage (`xcmp.o6`) left its zeroed level within 1.3 ns of `az` falling and stood at a rail (1.19 V) well before the strobe, while the input node `vs` stayed parted from `vcp` until the strobe. The hold from `az` to the strobe is 17 ring periods at N = 19 and 960 MHz, against 8 in the comparator's own testbench (N = 10).
- Netlist of 23:42: the ff_cold figure run read 1 on all nine sample cycles.
- Netlist of 00:23: `vcp` moved by +17.0, -8.7, +13.2 and -8.7 mV between the end of `az` and the strobe, and the residue read 0, 1, 0, 1. The decisions follow the charge, but with the opposite sign to the comparator's port (1 when `vcp` stands above its zeroed level), so the LMS would drive each trim away from its right code.

Until the comparator gives that sign over the N = 19 hold, the trims that this bench reports are not the result of a working trim.

**The LMS at its largest step wanders.** With a noiseless charge model in place of the transistors (net charge s - g·c/32, each trim step 1/128 of the gain), the RTL stepped by the bench's own `trim_run` does not settle at step shift 6:

| Divider edges | 320 | 800 | 1600 | 3200 | 6400 | 9600 | 12800 | 16000 |
|---|---|---|---|---|---|---|---|---|
| Sinks +6.9 %, sources +2.8 % (ideal 23.2, 28.4) | 33, 34 | 30, 30 | 30, 33 | 27, 36 | 38, 27 | 40, 33 | 30, 28 | 26, 24 |
| Exact DAC (ideal 32, 32) | 33, 34 | 32, 30 | 34, 33 | 33, 28 | 46, 29 | 48, 37 | 40, 30 | 36, 26 |

After 3200 edges the exact DAC's `trim_up` ranges over 32 to 50 (up to +14 %). The requantizer's error (c/32 - s, RMS 0.04 of a period) is larger than the gain term that a few percent leaves near the median `|s|`, and each update moves a trim by a whole step of 0.8 %. At this fraction `|s|` clusters within 0.01 of 0, 0.2, 0.4 and 0.6, with medians of 0.21 for s > 0 and 0.39 for s < 0. A fixed count therefore leaves the trims anywhere in that range, whatever the decisions cost.
