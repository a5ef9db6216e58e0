# Model bench: CPU time of the block measurements

The model bench measures the blocks at the corner in ngspice before the model runs, and at tt it cost about 590 CPU s, of which 460 s were the block measurements. We looked for work that the measurements do not need and kept every measurement the bench made before. The row figures below are from `signoff sim signoff/runtilesynth.toml model --corner tt` on the bench before and after the change, so they are model figures with parameters measured on the schematic.

## What changed

- The ring's impulse sensitivity now comes from 20 charge kicks in each band's transient instead of 24. The kicks are still a golden fraction of a period apart beyond whole periods, so the largest phase gap over the cycle is 0.10 of a cycle (0.2 allowed). The transient is 15 % shorter, and the `.noise` decks at the kicks' bias points drop from 24 to 20 points.
- Every ngspice run of the block measurements is timed by its own CPU time, and the bench prints them on stderr with the ring table's total. The bench also prints the CPU time of the spectra (`spectra_cpu_s`) and of the RTL sequences (`sequences_cpu_s`).

We ran the band 51 kick deck (960 MHz) alone with 20 kicks and read it against the 24-kick transient of the before run. Each of the 20 steps agrees with the 24-kick run to 0.4 % or better, the RMS sensitivity to 0.1 % and the mean to 0.4 %. The same deck with 50 steps a period instead of 100 gave steps that were off by factors of 2 to 40, so the step stays at 1/100 of a period.

## Results at tt

| Row | Before | After |
|---|---|---|
| `bw_mhz` lowest and highest | 1.883 and 2.351 | 1.883 and 2.351 |
| `pm_deg` | 59.89 | 59.89 |
| `jitter_ps` at 500 / 730 / 960 MHz | 8.764 / 6.14 / 5.58 | 8.728 / 6.159 / 5.597 |
| `relock_us` | 0.5 | 0.5 |
| `step_settle_us` | 8 | 8 |
| `frac_spur_dbc` | -60.15 | -60.15 |
| `mismatch_psd_error_db` | 0.905 | 0.905 |
| `requant_psd_error_db` | 0.197 | 0.197 |
| `block_cpu_s` | 460 | 355 |
| `cpu_s` | 590.6 | 453.1 |

Jitter is an estimate from simulated sensitivities and device noise. The largest change of a total is 0.4 % at 500 MHz, where the ring's part went from 4.93 to 4.86 ps. The ring's part moved by 0.5 % or less at the other two outputs.

The CPU times of the after run were, by part: ring table 160 s, DAC transient 72 s, kicks 51 s (band 51) and 54 s (band 24), node noise 6 s, the other decks 11 s, the spectra 76 s and the RTL sequences 19 s.

Note that the CPU time of one deck depends on how busy the machine is. The unchanged DAC deck took 72 CPU s in the after run and about 90 s of wall time, running alone, in the before run, so most of the drop in `block_cpu_s` comes from a quieter machine, not from the change. Run side by side on the same load, the 24-kick and the 20-kick transients of band 24 took 58.9 and 48.1 CPU s.

## ff_cold

We ran ff_cold after the change only (`signoff sim ... model --corner ff_cold`). Its rows agree with the ff_cold figures of the Results table of the project's overview, which came from the bench before the change.

| Row | Before (overview) | After |
|---|---|---|
| `bw_mhz` lowest and highest | 2.08 and 2.44 | 2.079 and 2.443 |
| `pm_deg` | 60.7 | 60.68 |
| `jitter_ps` | 9.27 | 9.239 |
| `relock_us` | 0.48 | 0.48 |
| `step_settle_us` | 7.98 | 7.98 |
| `frac_spur_dbc` | -57.1 | -57.13 |
| `mismatch_psd_error_db` | 0.84 | 0.836 |
| `requant_psd_error_db` | 0.20 | 0.198 |

At ff_cold the bench took 503 CPU s (`block_cpu_s` 372). The ring table took 143 s, the DAC transient 83 s, the kicks 63 s each, the spectra 101 s and the sequences 26 s.

## DAC transient

We first tried to shorten the DAC transient by moving the divider edges closer together (12 ns apart, with 20 ns kept between the zero code and the first probe for the trim to settle). That saved about 20 % of the deck's time and moved the DAC gains by 0.1 to 0.25 %, because the tail of the negative pulse still reached into the zero code's window. The trim code that the spur's model run takes for the sources moved by one LSB, and `frac_spur_dbc` went from -60.15 to -55.52 dBc (run `signoff sim ... model --corner tt` with that schedule). Compressing the transient with 12 ns spacing without the trim gap moved the trim step by 14 %. A larger maximum step (20 ps) moved the trim step by 4 %. We kept the deck as it was, with 10 ps and 20 ns between edges.

## What is left

The goal of about 330 CPU s a corner is not met (453 s at tt). The largest parts are the ring table, which is the vco bench's sweep, the spectra of the time-domain model (four fractions of the mismatch and requantization runs and the spur run) and the DAC transient. The ring table and the spectra are outside the block measurements, and the DAC transient could not be shortened without moving the spur row.
