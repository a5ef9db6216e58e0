# Loop correction across the ratio range

The loop bench's transistor run holds every analog block on transistors for ten reference cycles, started in lock with the divider's first edge 0.3 ns plus up to one ring period late. Row `lock_correction` asks whether the loop corrects the ring's lag over those cycles (figure `loop.check_correction_right`). This record gives the reading that the row now uses, and the transistor run at five ratios at tt and at 19.2 at the three corners.

## Reading the correction

The ring's lag at divider edge k is the edge's time less the nearest reference edge, less the modulator's excess in ring periods at the target frequency (`errors - modulation` in `transistor_figures`). It is positive when the ring is late. The pump delivers the lag's charge at every edge, because the DAC takes the modulation's, and that charge ends on C1 of the loop filter (52.7 pF behind R1, against 2.2 pF of C2 on `vcp` and 0.5 pF of C3 on `vctrl`).

`vctrl` cannot give the sign of the correction. With the pump and DAC pulses it swings by 4.4 to 13.5 mV within a cycle in these runs, against a correction of 2 to 7 mV on C1 over the run. Its cycle means hold a proportional part, R1 times the current into C1, which follows the lag down. So while a lagging ring catches up, the cycle means of `vctrl` fall although C1 keeps rising, and they ended below their first value in five of the seven runs below.

We therefore read the correction on C1, across both plates (`v(xcore.xfilter.n1) - v(xcore.xfilter.cb)`), because the filter floats C1's bottom plate on a sample cycle. Both nodes are saved in the transistor run's `wrdata`. The reading starts at the second divider edge, because the logic takes the first edge in reset and that edge comes about 250 ps later after its ring edge than the others. It ends at the last divider edge whose reference edge lies inside the run.

A loop that corrects must show both of these:
- C1's mean over the last divider cycle differs from its mean over the first by at least 0.2 mV (`CORRECTION_FLOOR`) in the direction of the mean lag. C1 must rise while the ring lags on average and fall while it leads. This holds whether or not the lag is already shrinking, because every cycle's charge still has the lag's sign. On the sample cycles of these runs C1 moved by 0.04 mV at most from just before `iso` rose to just before it fell.
- The least-squares trend of the lag over the same edges does not carry it away from zero by more than 2 ps a cycle (`LAG_TREND_TOLERANCE`, the edges' resolution at 50 steps a ring period).

A shrinking lag alone is not taken as correction, since a ring that starts fast closes its lag with a dead pump. A C1 that moves the right way alone is not taken either, since a ring that does not follow `vctrl` lets its lag run away. C1 is fed from `vcp` through R1, with R1·C2 about 20 ns, so it lags the pump's charge by about a reference cycle. Where the lag crosses zero in the last cycles (12.68 and 17.63 below) C1 still rises to the end, and the whole run's change is judged against the whole run's mean lag.

| Figure | Meaning |
|---|---|
| `check_correction_right` | 1 when both conditions hold, the row's flag |
| `check_integrator_change_mv` | C1's last cycle mean less its first |
| `check_ring_lag_mean_ps` | mean lag over the edges read |
| `check_lag_trend_ps_per_cycle` | least-squares slope of the lag |
| `check_vctrl_mean_slope_mv_per_cycle` | least-squares slope of `vctrl`'s cycle means, printed only |
| `check_vctrl_change_mv` | `vctrl` at the last divider edge less the first, the old two-instant reading, printed only |

The judgement is `correction()` in `benches/loop.py`. Its known-answer tests in `tests/test_loop.py` (section CORRECTION READING) run nine divider cycles of a synthetic loop with 6 mV of pump and DAC pulses on `vctrl` against a C1 correction of about 2 mV:
- a lagging ring whose lag shrinks from 1.0 to 0.3 ns passes, while `vctrl`'s cycle means fall and the old reading gives the wrong sign,
- a leading ring that corrects passes,
- a pump of the wrong sign fails for either sign of lag, where the old reading passes it,
- a shrinking lag with a still C1 fails for either sign, and so does a C1 that moves right while the lag grows,
- a C1 move of half the floor fails and one of twice the floor passes,
- vectors of unequal length, fewer than three edges, values that are not finite or not numbers, edges or time points out of order, and edges outside the run all raise `BenchError`.

## Five ratios at tt

`make loop-ratios` runs `python3 benches/loop.py --corner tt --ratio R --check-only --dir build/loop_ratios/tt_R` for each ratio, three at a time. We ran `make loop-ratios LOOP_JOBS=2`, two at a time, beside a corner run. `--check-only` runs the band search, the pump current and the transistor run, and leaves out the settling, standby, wake and model runs. By hand it uses the drawn pump's extraction, as the configuration does. `--ratio` sets the target, the logic's integer and signed fraction, and the nominal gain 0.31·f_out per volt, so that the pump code keeps Icp·Kvco/N at the plan's value. Every ratio has a fraction, so the modulator and the DAC run. 12.68, 15.31 and 17.63 take fractions of −0.32, +0.31 and −0.37, away from simple values, 10.25 lies near the bottom of the range and 19.2 is its top and the CI point.

The run was at 51595b4, with the extracted `cpdac` and the schematic of every other block. Every ratio met the row.

| Figure | 10.25 | 12.68 | 15.31 | 17.63 | 19.2 |
|---|---|---|---|---|---|
| `band` | 26 | 36 | 44 | 49 | 51 |
| `kvco_mhz_per_v` | 218.8 | 259.6 | 311.6 | 356.3 | 350.9 |
| `vctrl_preset` (V) | 0.6138 | 0.6242 | 0.5985 | 0.5816 | 0.6426 |
| `icp_up_ua` at code 32 | 50.92 | 50.91 | 50.94 | 50.95 | 50.88 |
| `icp_dn_ua` at code 32 | 51.12 | 51.16 | 51.06 | 50.98 | 51.21 |
| `icp_code` | 23 | 24 | 24 | 24 | 27 |
| `n_int` | 10 | 13 | 15 | 18 | 19 |
| `fraction` | 16384 | −20972 | 20316 | −24248 | 13107 |
| `check_time_reversals` | 25 | 25 | 12 | 20 | 27 |
| `check_sample_residue_edge3` | 1 | 1 | 1 | 1 | 1 |
| `check_sample_cycles` | 1 | 1 | 1 | 1 | 1 |
| `check_sample_timing_errors` | 0 | 0 | 0 | 0 | 0 |
| `check_periods` | 9 | 9 | 9 | 9 | 9 |
| `check_count_errors` | 0 | 0 | 0 | 0 | 0 |
| `check_phase_error_start_ps` | 1248.89 | 2112.54 | 1179.27 | 845.038 | 1224.73 |
| `check_vctrl_change_mv` | 7.23834 | 22.9926 | 8.75695 | 13.409 | 11.7031 |
| `check_ring_lag_mean_ps` | 827.401 | 864.561 | 770.449 | 297.203 | 745.869 |
| `check_lag_trend_ps_per_cycle` | −92.6104 | −297.597 | −90.8931 | −141.348 | −113.44 |
| `check_integrator_change_mv` | 1.9774 | 7.00556 | 2.15314 | 3.70089 | 3.24844 |
| `check_vctrl_mean_slope_mv_per_cycle` | −0.392216 | −0.650051 | −0.332123 | 0.270964 | −0.19809 |
| `check_correction_right` | 1 | 1 | 1 | 1 | 1 |
| `power_mw` | 2.43147 | 2.54446 | 2.58605 | 2.60464 | 2.69479 |
| `check_cpu_s` | 796 | 892 | 864 | 887 | 876 |
| `cpu_s` | 975 | 1077 | 1079 | 1109 | 1082 |

## Three corners at 19.2

The tt column is the 19.2 run above. ss_hot and ff_cold ran as `make loop-check CORNER=ss_hot` and `make loop-check CORNER=ff_cold` (`python3 benches/loop.py --corner C --ratio 19.2 --check-only`) at 3dd3bf1, whose bench code is that of 51595b4. That is the transistor run of the signoff bench, with the same deck, presets and figures, run by hand without its settling, standby, wake and model runs, with the kit's corner libraries written by the bench in place of `$SIGNOFF_HEADER`. The whole bench under `signoff sim` was not run. The row holds at every corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `band` | 51 | 60 | 41 |
| `kvco_mhz_per_v` | 350.9 | 262 | 475.8 |
| `vctrl_preset` (V) | 0.6426 | 0.5212 | 0.6212 |
| `icp_up_ua` at code 32 | 50.88 | 46.93 | 63.67 |
| `icp_dn_ua` at code 32 | 51.21 | 47.25 | 63.02 |
| `icp_code` | 27 | 39 | 16 |
| `check_time_reversals` | 27 | 12 | 6 |
| `check_sample_residue_edge3` | 1 | 1 | 1 |
| `check_sample_cycles` | 1 | 1 | 1 |
| `check_sample_timing_errors` | 0 | 0 | 0 |
| `check_periods` | 9 | 9 | 9 |
| `check_count_errors` | 0 | 0 | 0 |
| `check_phase_error_start_ps` | 1224.73 | 1361.11 | 1250.6 |
| `check_vctrl_change_mv` | 11.7031 | 19.3275 | 6.1935 |
| `check_ring_lag_mean_ps` | 745.869 | 832.98 | 733.516 |
| `check_lag_trend_ps_per_cycle` | −113.44 | −130.825 | −112.312 |
| `check_integrator_change_mv` | 3.24844 | 5.01716 | 2.45421 |
| `check_vctrl_mean_slope_mv_per_cycle` | −0.19809 | 0.0664506 | −0.428209 |
| `check_correction_right` | 1 | 1 | 1 |
| `power_mw` | 2.69479 | 2.11935 | 3.58093 |
| `check_cpu_s` | 876 | 820 | 1223 |
| `cpu_s` | 1082 | 1008 | 1452 |

## Trajectories

The lag at each edge read, C1's cycle means and `vctrl`'s cycle means (each from its first value), and the largest `vctrl` swing within one divider cycle, from the saved waveforms of the runs above.

| Run | Lag (ps) | C1 (mV) | `vctrl` cycle means (mV) | `vctrl` swing (mV) |
|---|---|---|---|---|
| tt, 10.25 | 1209 1115 1020 937 835 720 627 556 490 | 0 0.32 0.46 0.82 1.24 1.61 1.77 1.98 | 0 −0.4 −0.3 0.4 1.3 1.0 −3.5 −3.2 | 7.1 |
| tt, 12.68 | 2026 1799 1522 1196 834 520 230 −34 −249 | 0 1.00 1.68 3.21 4.46 5.46 6.33 7.01 | 0 9.1 12.1 16.1 12.7 7.2 2.9 −0.8 | 13.5 |
| tt, 15.31 | 1144 1052 968 877 768 673 582 503 432 | 0 0.30 0.52 0.96 1.34 1.69 1.95 2.15 | 0 −0.3 0.6 1.9 0.9 0.1 −1.6 −2.8 | 4.4 |
| tt, 17.63 | 827 734 617 478 311 152 2 −138 −250 | 0 0.44 0.80 1.55 2.19 2.79 3.31 3.70 | 0 3.9 5.9 9.4 7.9 6.8 5.0 2.3 | 8.0 |
| tt, 19.2 | 1195 1100 991 880 749 625 507 404 321 | 0 0.40 0.73 1.38 1.99 2.48 2.90 3.25 | 0 1.5 3.1 4.8 4.2 2.4 0.5 −1.3 | 6.4 |
| ss_hot, 19.2 | 1340 1242 1126 1001 846 700 560 438 337 | 0 0.57 1.09 2.11 3.05 3.81 4.46 5.02 | 0 3.1 6.8 10.6 9.5 6.4 3.3 0.9 | 9.2 |
| ff_cold, 19.2 | 1193 1079 967 855 724 606 494 395 319 | 0 0.34 0.60 1.11 1.57 1.93 2.23 2.45 | 0 −0.5 0.5 1.6 0.5 −0.6 −1.7 −3.6 | 5.2 |

Every run shows a lag shrinking from the first edge on and a C1 rising on every cycle. In every run C1's rise from its second cycle mean to its third is the smallest of the first three and the next one about twice as large, because the second cycle read is the sample cycle, whose charge stays on C2 until `iso` falls.

## First run: two misses from the bench

The first `make loop-ratios`, at 0c2caee, gave `check_correction_right = 0` at 10.25 and 17.63, with `check_ring_lag_mean_ps` of 2787.74 and 2232.8, `check_lag_trend_ps_per_cycle` of +1001.92 and +952.98, `check_integrator_change_mv` of 2.10262 and 3.96616, and 10 periods in place of 9. The other three ratios gave the figures above. The bench was at fault, not the loop (note on the last divider edge's pairing). The fix went in at 3dd3bf1, and the same waveforms read again gave the figures of the rerun above to the last printed digit. The rerun at 51595b4 is the record.
