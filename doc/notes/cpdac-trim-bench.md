# cpdac trim bench

The `cpdac` bench (`benches/cpdac.py`) trims the DAC on the charge that the loop sees. Each run measures its own sample's pump and DAC pulse charges and the comparator's offset on transistors, runs the sign-LMS RTL against decisions built from them, and then measures the charge gain at the trims the logic reached directly in a transient. All circuits of a run are loaded once in libngspice inside the bench. The cpdac cell is the merged extraction in every circuit, under signoff and by hand.

## Design

### Pulse charges on a held vcp

The charge circuit holds bias, pump and DAC with `vcp` held at VDD/2 by a source, whose current is the measurement. `up`, `upb`, `dn`, `dnb` and the fourteen cell inputs come from kit buffers with 50 ps ramps, and the trims are levels. Each transient starts from the operating point with every switch off, and its pulses follow one another 6 ns apart. A pulse's charge is the integral of the holding source's current from 0.5 ns before the pulse to 5.5 ns after, less the operating point's current. A run takes these transients:

| Transient | Trims (up, dn) | Pulses |
|---|---|---|
| Middle | 32, 32 | UP and DN for 0.25 and 1.0 ring periods, each of the seven sink cells and seven source cells alone for M_DAC periods |
| Own trim | t, 32 for sinks, 32, t for sources, t = 0, 1, 2, 4, 8, 16, 32 | the whole polarity (all seven cells) |
| Other trim | 32, 0 and 32, 63 for sinks, 0, 32 and 63, 32 for sources | the whole polarity |
| Gain, after the LMS | the converged trims | UP and DN for 0.25 and 1.0 periods, codes 8 and 32 of each polarity |

The model builds the charge of any cycle by superposition:

- The pump gives a fixed edge charge and a slope for each direction, from its two widths (UP for s > 0, DN for s < 0).
- A DAC word's charge is the sum of its cells at the middle trims, times the whole polarity's charge at its own trim (trim 0 plus each set bit's share) over that at 32, times a factor for the other polarity's trim.
- The other trim moves a polarity's charge through the replica's offset, because the parked cells' current flows into `vrep`. The factor is linear between the middle and each end.

### Comparator offset

A second circuit holds bias, the idle pump and DAC (switch inputs tied to their off levels), the filter with its iso switches and the comparator, with `az`, `iso`, `strobe` and `pre` from kit buffers. It powers up from zero with `uic`, and the filter's precharge puts `vcp` and the R1-C1 node on the middle tap. A known charge reaches `vcp` through a 20 fF kit capacitor from a source behind 1 kΩ, ramped over 1 ns just after the zeroing, and the charge is the integral of that source's current up to the strobe. A sample comparison follows the divider timing (N = 19, M_DAC = 2) and the residue is read 7 ns after the strobe falls. Five comparisons bisect the source's step over ±0.6 V (about ±12 fC). The threshold is midway between the charges of the highest step read as 0 and the lowest read as 1, and the offset referred to C2 is minus the threshold (`offset_fc`). The residue is then the sign of the cycle's charge plus `offset_fc`.

### Trim

The logic is `divider_logic` in Icarus under `benches/cosim/cpdac_lms.sv`, at N = 19, fraction 0.2, seeds 32 and 32 and step shift 4, for 40,000 divider edges (1,250 sample cycles). The bench answers every sample line, used or not, with the sign of the net charge of the cycle it names:

- The logic chooses a sample at the edge before the sample line from the `s` and `c` printed on the line before, and the DAC drive takes the sample line's word at the next edge. The cycle's pump pulse is therefore that `s` and its DAC pulse that word, at the trims printed on the sample line.
- The bench checks that the word encodes `c` (clipped at 39) and that `c` lies within 4 LSB of 32·s. A logic whose printed lines pair differently stops the run.

`code_alignment_rms_lsb` is the RMS of c − 32·s over the sample cycles.

### Gain at the converged trims

Each polarity's gain is the DAC's increment between codes 8 and 32 against the pump's increment between 0.25 and 1.0 periods, in the gain transient at the converged trims. `gain_error_up_pct` is the sinks against UP and `gain_error_dn_pct` the sources against DN, and `gain_error_pct` (row `dac_gain_error`) is the larger magnitude. `built_gain_error_up_pct` and `built_gain_error_dn_pct` are the same figures from the model, and `superposition_error_pct` is the largest of the four DAC pulses' direct minus built charge, in percent of the built charge. The DC gain at the same trims (`dc_gain_error_up_pct`, `dc_gain_error_dn_pct`) and `updn_mismatch_pct` at DC are printed as a cross-check, and no row reads them.

### Zero fraction

A second run of the logic at N = 15.0, seeded with the converged trims, runs 4,000 edges with the same decisions. `integer_trims_held` is 1 when both trims stand at their seeds on every edge.

### Nominal run only

- `icp` follows the loop bench's rule (pump current at code 32 and Kvco from `loop.ring_gain`). Mismatch runs keep `icp` at 32.
- **Comparator on transistors.** The circuit of the earlier checks (bias, PFD, pump and DAC, DAC drive, filter with its iso switches, comparator, every timing input from a kit buffer) puts the last used sink sample and the last used source sample of the run through the comparator, at the converged trims and two steps either side (both trims moved together). Each cycle's pump pulse and DAC word are those of the logic. `comparator_agrees` counts the decisions that match the sign of the built charge with the offset.
- **Spur.** On the same circuit at the default `reltol`, four reference cycles with the logic's last ratios and codes follow, and `ref_spur_dbc` is 20·log10(Kvco·V50/(2·f_ref)) from the 50 MHz amplitude on `vctrl`.

### Tolerances

The charge and offset circuits and the comparator checks run at `reltol=1e-4` and `chgtol=1e-16`, because a sample cycle's net charge is a few fC. The spur keeps the default `reltol` with `chgtol=1e-16`.

## Figures

Runs of `signoff sim signoff/runtilesynth.toml cpdac --corner C -j 1 --out build/signoff_cpdac/C` for C = tt, ss_hot and ff_cold, each the nominal run and mismatch samples 1 to 5, at commit ffbbfca (samples 3 to 5 and the nominal runs with the trim wander printed, cb68b7e). The cpdac is the merged extraction, and bias, PFD, DAC drive, filter and comparator are schematic. "Second half" is the lowest and highest of each trim over the second half of the 40,000 edges, which samples 1 and 2 ran before it was printed. The built gain is the model's at the same trims.

| Run | `offset_fc` | `trim_up`, `trim_dn` | Second half, up / dn | Gain error up, dn (%) | `gain_error_pct` | Built up, dn (%) | Superposition (%) | `cpu_s` |
|---|---|---|---|---|---|---|---|---|
| tt nominal | +1.90 | 29, 27 | 24-30 / 24-29 | +3.44, -0.93 | 3.44 | +3.35, +0.95 | -1.72 | 876 |
| tt 1 | +3.46 | 25, 27 | not printed | -1.08, -1.52 | 1.52 | +0.91, -0.13 | -1.36 | 250 |
| tt 2 | -0.38 | 23, 28 | not printed | -2.03, +1.46 | 2.03 | -1.86, +2.34 | -1.15 | 230 |
| tt 3 | -0.38 | 20, 27 | 19-28 / 25-29 | -6.29, +1.81 | 6.29 | -5.16, +2.54 | -1.14 | 219 |
| tt 4 | +6.48 | 36, 21 | 32-39 / 21-28 | +6.81, -8.06 | 8.06 | +4.80, -6.75 | -2.17 | 231 |
| tt 5 | +3.44 | 29, 30 | 24-32 / 28-34 | +1.20, -1.36 | 1.36 | +2.70, -0.23 | -1.17 | 227 |
| ss_hot nominal | +1.26 | 35, 30 | 34-40 / 26-31 | +0.55, +1.53 | 1.53 | -0.31, +2.56 | -0.69 | 859 |
| ss_hot 1 | -0.42 | 25, 30 | not printed | -5.52, +1.38 | 5.52 | -4.37, +1.84 | -0.78 | 206 |
| ss_hot 2 | +0.42 | 29, 29 | not printed | +0.91, +2.51 | 2.51 | +1.11, +2.48 | -0.64 | 234 |
| ss_hot 3 | -0.42 | 26, 29 | 25-34 / 26-30 | -5.22, +3.36 | 5.22 | -4.64, +3.10 | -0.35 | 198 |
| ss_hot 4 | +7.10 | 41, 21 | 36-42 / 21-28 | +7.11, -9.26 | 9.26 | +4.06, -9.04 | -1.76 | 227 |
| ss_hot 5 | +3.79 | 32, 30 | 27-36 / 28-34 | -0.79, -2.58 | 2.58 | +0.55, -2.56 | -0.95 | 203 |
| ff_cold nominal | +3.10 | 21, 22 | 17-24 / 20-27 | +5.41, -4.49 | 5.41 | +5.49, -2.25 | -2.20 | 930 |
| ff_cold 1 | +5.93 | 26, 22 | not printed | +2.54, -5.30 | 5.30 | +3.83, -3.81 | -1.25 | 241 |
| ff_cold 2 | +0.35 | 24, 28 | not printed | +1.28, +0.75 | 1.28 | +2.27, +1.79 | -1.17 | 226 |
| ff_cold 3 | +1.03 | 23, 28 | 21-28 / 23-31 | -1.12, +1.70 | 1.70 | -0.57, +2.60 | -1.13 | 238 |
| ff_cold 4 | +6.55 | 32, 22 | 27-33 / 21-28 | +7.16, -5.80 | 7.16 | +6.41, -3.99 | -1.98 | 253 |
| ff_cold 5 | +5.92 | 25, 25 | 23-31 / 24-29 | +2.15, -4.73 | 4.73 | +4.07, -3.52 | -1.33 | 231 |

`dac_gain_error` misses at 7 of 15 samples (tt 3 and 4, ss_hot 1, 3 and 4, ff_cold 1 and 4), and the nominal run at ff_cold gives 5.41 %. The causes and what we tried are in the note on the gain miss. `integer_trims_held` was 1 in all 18 runs, `cal_fail` 0, and `code_alignment_rms_lsb` 1.3 in every run.

| Nominal run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, Kvco (MHz/V), `icp` | 51, 358.6, 26 | 60, 267.6, 38 | 40, 458.9, 16 |
| Pump charge a period, UP and DN (fC) | 43.75, 43.63 | 57.29, 58.07 | 34.98, 34.43 |
| Pump edge charge, UP and DN (fC) | −0.83, +0.25 | −1.47, +0.65 | −0.40, +0.26 |
| LSB at the middle trims, sinks and sources (fC) | 1.503, 1.370 | 1.806, 1.839 | 1.317, 1.069 |
| `comparator_agrees`, of six | 5 | 5 | 5 |
| Built charge of the disagreeing check, residue | −0.66 fC, 1 | −0.75 fC, 1 | −0.003 fC, 1 |
| V50 on `vctrl`, `ref_spur_dbc` | 93.4 µV, −69.5 dBc | 46.2 µV, −78.2 dBc | 18.4 µV, −81.5 dBc |

Every residue of the comparator checks was 1, because the offsets of the nominal runs (1.3 to 3.1 fC) outweigh most cycles' charge at the converged trims. The check whose built charge was negative lay within about 0.75 fC of the threshold, which is the bisection's resolution. The spur is lower than the −61 to −64 dBc of the bench's DC form, at other trims and from a filter started by initial conditions, and we have not separated the two.

| CPU seconds | tt | ss_hot | ff_cold |
|---|---|---|---|
| Nominal run, whole | 876 | 859 | 930 |
| of which band search and pump rule | 194 | 192 | 215 |
| Pulse model (`model_cpu_s`) | 114 | 109 | 125 |
| Comparator threshold (`offset_cpu_s`) | 98 | 97 | 105 |
| LMS and zero fraction | 4 | 6 | 5 |
| Gain at the converged trims and DC cross-check | 31 | 24 | 31 |
| Comparator checks (`comparator_cpu_s`) | 375 | 367 | 376 |
| Spur (`spur_cpu_s`) | 60 | 64 | 73 |
| Mismatch runs (`cpu_s`) | 219 to 250 | 198 to 234 | 226 to 253 |

A mismatch run costs about 3.8 CPU minutes against the 2 that CI aims at, and a nominal run about 15 against 9. The pulse model and the threshold search take nearly all of a mismatch run, and the six comparator cycles at `reltol=1e-4` (about 60 s each) most of a nominal run. The 18 runs of the specification cost about 3 × 15 + 15 × 3.8, or 102 CPU minutes.

A hand run at tt, seed 1 with `reltol=3e-4` in the charge circuit took 101 CPU seconds for the pulse model against 133 at `reltol=1e-4` in a run beside it, and moved the direct gain errors at (25, 27) by 0.03 and 0.12 points and the built ones by 0.02 and 0.09 points. The runs above keep `reltol=1e-4`.

## Failures met earlier

**The residue was read before the comparator had decided.** The checks first read `residue` 0.6 ns after the strobe fell, and the read found the previous decision, because the comparator decides 1.8 to 5.4 ns after the strobe falls. The checks read it where the logic reads it, just before the next divider edge, and the threshold search 7 ns after the strobe falls.

**The `.ic` on `vcp` did not hold.** The kit's MIM capacitor is a subcircuit with a series resistor, so an `.ic` on `vcp` sets the node but not the plate, which starts at zero. The bench first ran the filter's precharge for this and now sets the node inside the capacitor too (note on the charge model).

**The LMS drifts slowly.** With noiseless decisions the requantizer's error (c − 32·s, RMS 1.3 LSB) outweighs the gain term near the median of |s|, so the count of 40,000 edges is a fixed cost and not a settling point.

**One transistor sample cycle cost about 55 CPU seconds.** The hundreds of sample cycles that the trim needs would cost hours a run, which is why the decisions are built from measured charges and the comparator decides six cycles only.

**The default charge tolerance hid the signal.** ngspice's `chgtol` of 10 fC is larger than a sample cycle's net charge, and two passes on one circuit gave source gain errors of +16.6 and −11.1 %. Every circuit of the bench sets `chgtol=1e-16`.

**DN charges did not repeat between passes on the filter.** Settled steps of the filter after DN pulses moved by up to 21 µV from pass to pass. We did not trace it, and the charges are taken on a held `vcp`.

**The shared library reads no `.spiceinit`, the time step collapsed after a stop, and a stop landed short of its time.** The bench issues the `.spiceinit` lines as commands, ramps level sources 0.3 ns after a stop instead of stepping them, and writes stop times to twelve digits.

**A singular matrix voided a mismatch run.** ngspice's gmin stepping completed and the point was sound, so the bench lets that warning stand only when the stepping completes in the same command.

**The band search lacked the ring's neighbours.** `loop.ring_gain` runs the ring under its output buffer and divider, so the nominal run stops if the run's netlist lacks them.

**The operating point failed with the comparator in the circuit.** The circuits that hold the comparator ramp their supply from zero with `uic`, so no operating point of the latches is solved.
