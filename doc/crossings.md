# Crossings of the corners

The three signed-off corners pair slow devices with heat and worst-case passives (ss_hot) and fast devices with cold and best-case passives (ff_cold). The specification's ranges allow other pairings, and a block can fail at one of them while it passes at all three corners. Before the corners count as closed, every block's shortest bench is run once at the six crossings below, outside CI.

| Crossing | MOS | Resistors, capacitors, HBT | Supply | Temperature |
|---|---|---|---|---|
| `ss_1v14_m40` | ss | typical | 1.14 V | −40 °C |
| `ff_1v14_125` | ff | typical | 1.14 V | 125 °C |
| `ss_bcs_1v14_m40` | ss | bcs | 1.14 V | −40 °C |
| `ss_bcs_1v14_125` | ss | bcs | 1.14 V | 125 °C |
| `ff_wcs_1v26_m40` | ff | wcs | 1.26 V | −40 °C |
| `ff_wcs_1v26_125` | ff | wcs | 1.26 V | 125 °C |

Slow devices run at the low supply and fast devices against worst-case passives at their own supply. Fast and hot at the low supply is `ff_1v14_125`. The harsher pairing for speed, ff and wcs at 1.14 V, was not run.

## How the run works

`make crossings` runs `benches/crossings.py`, which is not part of `make build`, `make test` or CI. For each block and crossing it copies the block's testbench into `build/crossings/CROSSING/BLOCK/` and rewrites the copy's corner lines:
- the `.lib` sections of `cornerMOSlv.lib`, `cornerRES.lib` and `cornerCAP.lib` (and of `cornerHBT.lib` and `cornerDIO.lib` where a deck has them),
- `.temp`,
- the supply parameter (`.param supply` or `.param vsup`, and `let vsup` in the control section).

Relative includes are made absolute. The rewrite refuses a deck that lacks the first three libraries, `.temp` or the supply parameter, or has two of one, a library path outside the kit's ngspice models, a corner name that the library does not hold, and a bare 1.2 or 0.6 left on any line, because such a deck would run partly at 1.2 V. The committed decks are never written. ngspice runs in batch with one thread and the kit's OSDI models, two runs at once, and the script collects every `name = value` line that a deck echoes. A run that exits with an error or prints no figure fails. The figures of every run go to `build/crossings/figures.csv`, and the tables below, with each figure's worst value against its limit, to `build/crossings/limits.md`.

`benches/outbuf_tb.sp`, `benches/divider_tb.sp` and `benches/divider_count_tb.sp` had their supply, their stimulus levels and their mid-rail thresholds as numbers. They now take them from one `supply` parameter and one `vsup` vector, and `benches/chargesense_tb.sp` takes its decision-delay threshold from `vsup`. At tt the outbuf deck gives the same five figures to the last printed digit as before. `make divider-run` at 9d838e3 ran `benches/divider_tb.sp` whole at tt after the change, with 0 of 32 periods wrong at 1.40 GHz and the DAC pulse 1.96 and 3.96 periods long. `benches/divider_count_tb.sp` was not rerun whole at tt. `benches/divider_tb.sp` also has a `ratio_delay` parameter, 0 in the deck and 0.3 ns at every crossing, which moves its `p` and `sample` edges after the later `div` edge of slow devices (note on the divider bench's corner stimulus).

The ring is measured by the vco bench itself, `benches/vco.py --corner ss_hot|ff_cold --temp T --vdd V --passives P --points 3`, with its default nine bands (0, 1, 31, 32, 47, 48, 61, 62, 63) and its speed check of the divider, counter and output buffer at 1.12 times the top band. Every figure here comes from the schematic. `benches/cpdac_tb.sp` includes the schematic netlist of `cpdac`, not its extraction.

## Short forms

The whole decks would have taken about 1.4 CPU hours a crossing (the divider deck alone about 30 minutes), so the crossings run shortened copies. The signed-off corners, when given to the script (`--crossings tt,ss_hot,ff_cold`), run the decks whole.

| Block | Short form at the crossings |
|---|---|
| `pfd` | offsets of −100, −5, 0, 5 and 100 ps (5 of 13), then the reset pulse and the disabled run |
| `chargesense` | the first 12 of 24 cycles (nominal steps down to 0.02 mV, signals on `vcp` down to about 0.9 mV), so the threshold is found to about 1 mV |
| `divider` | the first 12 ratios of the sequence (both marked periods, 16 after one and after two bypassed periods), M_DAC = 2 only, at a 10 ps step in place of 5 ps |
| `dacdrv` | a 4 ps step in place of 2 ps |
| `divider_count` | one 150 ns window at 2.5 GHz, above 1.12 times every crossing's top band, in place of four windows from 2.0 to 3.5 GHz and the 1.1 µs window that carries into bit 11 |
| `loopfilter` | without the tap 0 to 255 step run and the standby section at 125 °C |

`bias`, `cpdac`, `outbuf` and the vco bench run whole.

## What each bench must show

Each table below holds a block's figures against three kinds of limit:
- row, a row of the specification (the ring's range and overlap),
- works, the block doing its job in its bench (a miss means the block stops working),
- plan, a figure of the architecture's block table or budgets.

The limits are in the tables and in `LIMITS` of the script. Where the plan gives no number for a figure the table shows the figure with no limit, and the power budgets, which hold at tt, are shown without one. The works limits come from what the rest of the design needs:
- `bias` restarts to 90 % within the sequencer's power-up wait of 19 reference cycles (0.38 µs).
- `pfd` keeps its net width within 10 ps of the offset, and `lead` is right from ±100 ps (note on the PFD's lead sampler).
- `cpdac`'s untrimmed DAC gain error stays inside the trim's ±25 %.
- `dacdrv`'s selected outputs stay above 0.5 V and the others below 0.1 V.
- `loopfilter` precharges within the sequencer's hold of 17 reference cycles (340 ns) and its ladder is monotonic.
- `chargesense` decides within the 8 ns after the strobe at which the deck reads it, and its mixed decisions span less than 1 mV, so that the decision follows one threshold.
- `divider` and `divider_count` count every period and edge right, and the DAC pulse lasts M_DAC periods within half a period.
- The vco bench's divider, counter and output buffer miss no edge at 1.12 times the top band.

## Results

The figures come from `python3 benches/crossings.py`, the body of `make crossings`, run in several parts between 29d9063 and 94bfca8 while the short forms were being settled (the vco bench at 29d9063, the divider at 6b6b663 and bb82f9b, `chargesense` at bb82f9b and 94bfca8, `bias`, `pfd`, `outbuf`, `cpdac` and `dacdrv` at 673fc47, `loopfilter` at 94bfca8, and `divider_count` in its final form at `ff_wcs_1v26_125` only, at 5798040). Each block ran in one form at all six crossings, the form described above (except `divider_count`, see the misses), and the copy of every deck as it ran is kept in its run folder. The tt column, where there is one, is the whole deck at tt at 29d9063. A miss is marked after its figure, and "cut" marks a figure that the short form does not print.

### bias

| Figure | Limit | Kind | tt | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|---|
| startup_to_90pct_us | max 15 | works | 1.81 | 1.795 | 1.811 | 1.839 | 1.864 | 1.808 | 1.808 |
| restart_to_90pct_us | max 0.38 | works | 0.1131 | 0.1521 | 0.0919 | 0.1508 | 0.1553 | 0.09021 | 0.08374 |
| iref_cp_ua |  | figure | 12.85 | 10.42 | 15.44 | 13.78 | 19.71 | 9.391 | 13.81 |
| ib_amp_ua |  | figure | 9.867 | 6.99 | 17.75 | 8.303 | 21.78 | 5.36 | 14.44 |
| ib_vco_ua |  | figure | 19.75 | 13.98 | 35.57 | 16.61 | 43.78 | 10.72 | 28.91 |
| ib_cmp_ua |  | figure | 4.928 | 3.489 | 8.867 | 4.144 | 10.84 | 2.678 | 7.214 |
| supply_with_loads_ua |  | figure | 76.67 | 55.71 | 128 | 68.09 | 157.7 | 45.16 | 106 |
| disabled_supply_ua |  | figure | 0.03516 | 0.0004466 | 2.718 | 0.0004471 | 0.4384 | 0.004683 | 2.659 |
| run | | | ran | ran | ran | ran | ran | ran | ran |
| CPU s | | | 6 | 7 | 7 | 7 | 7 | 9 | 7 |

### pfd

| Figure | Limit | Kind | tt | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|---|
| net_error_ps | -10 to 10 | works | -3.99 | -7.35 | -2.5 | -7.34 | -8.65 | -1.21 | -2.07 |
| disabled_up_max_v | max 0.1 | works | 0.0009452 | 0.0007903 | 0.001057 | 0.0007983 | 0.0008496 | 0.001051 | 0.001156 |
| disabled_dn_max_v | max 0.1 | works | 0.0008333 | 0.0006988 | 0.000893 | 0.0007071 | 0.0007547 | 0.0008753 | 0.000993 |
| reset_pulse_ps | 150 to 300 | plan | 241.2 | 327.5 miss | 221.4 | 324.3 miss | 334.9 miss | 176.2 | 189.4 |
| up_skew_ps |  | figure | 8.26 | 8.71 | 7.75 | 9.19 | 10.6 | 5.49 | 7.03 |
| dn_skew_ps |  | figure | -3.04 | -6.18 | -3.37 | -6.23 | -5.92 | -2.35 | -2.1 |
| power_mw |  | figure | 0.01108 | 0.009737 | 0.01053 | 0.009582 | 0.009664 | 0.01275 | 0.01314 |
| lead_bit_beyond_100ps | 1 to 1 | works | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| run | | | ran | ran | ran | ran | ran | ran | ran |
| CPU s | | | 179 | 85 | 86 | 90 | 87 | 88 | 78 |

### cpdac

| Figure | Limit | Kind | tt | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|---|
| gain_error_sink_8lsb_pct | -25 to 25 | works | 3.302 | 0.06127 | 3.449 | -0.03535 | -1.911 | 9.427 | 5.838 |
| gain_error_source_8lsb_pct | -25 to 25 | works | 3.673 | 5.345 | 2.966 | 5.426 | 3.481 | 4.195 | 2.887 |
| gain_error_sink_39lsb_pct | -25 to 25 | works | 4.315 | 0.07183 | 4.393 | 0.09381 | -1.065 | 10.66 | 6.996 |
| gain_error_source_39lsb_pct | -25 to 25 | works | 2.141 | 4.266 | 1.054 | 4.278 | 2.169 | 1.883 | 0.7177 |
| iup_ua_icp32 |  | figure | 50.93 | 37.55 | 61.49 | 38.55 | 67.3 | 40.62 | 57 |
| idn_ua_icp32 |  | figure | 51.07 | 37.48 | 61.82 | 38.51 | 68.83 | 39.7 | 56.81 |
| updn_mismatch_window_max_pct_icp32 |  | figure | 4.058 | 3.98 | 3.709 | 3.85 | 0.8013 | 8.422 | 4.731 |
| updn_mismatch_window_min_pct_icp32 |  | figure | -2.13 | -1.348 | -3.107 | -1.409 | -4.921 | -0.3165 | -2.158 |
| iup_change_at_vdd_minus_0v3_pct_icp63 |  | figure | -3.756 | -1.699 | -7.963 | -1.825 | -11.33 | -2.355 | -5.978 |
| idn_change_at_0v3_pct_icp63 |  | figure | -4.452 | -3.715 | -6.242 | -3.501 | -6.767 | -7.086 | -6.066 |
| vrep_follow_error_low_mv |  | figure | 16.2 | 16.75 | 17.79 | 16.21 | 17.08 | 17.52 | 17.63 |
| vrep_follow_error_high_mv |  | figure | -22.08 | -16.29 | -51.42 | -16.9 | -81.43 | -17.1 | -27.43 |
| run | | | ran | ran | ran | ran | ran | ran | ran |
| CPU s | | | 182 | 210 | 206 | 217 | 185 | 194 | 138 |

### dacdrv

| Figure | Limit | Kind | tt | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|---|
| skew_rise_sink_ps | max 20 | plan | 0.165 | 0.59 | 0.057 | 0.592 | 0.236 | 0.083 | 0.025 |
| skew_fall_sink_ps | max 20 | plan | 0.428 | 0.725 | 0.279 | 0.742 | 0.534 | 0.314 | 0.226 |
| skew_rise_source_ps | max 20 | plan | 1.16 | 1.84 | 0.75 | 1.89 | 1.4 | 0.9 | 0.63 |
| skew_fall_source_ps | max 20 | plan | 0.22 | 0.78 | 0.05 | 0.78 | 0.33 | 0.1 | 0.02 |
| held_src1_min_v | min 0.5 | works | 1.196 | 1.115 | 1.135 | 1.117 | 0.9578 | 1.26 | 1.258 |
| selected_snk0_min_v | min 0.5 | works | 1.2 | 1.138 | 1.14 | 1.139 | 1.087 | 1.26 | 1.26 |
| gated_snk1_max_v | max 0.1 | works | 0.046 | 0.01395 | 0.07032 | 0.01475 | 0.05488 | 0.04548 | 0.0802 |
| gated_src0_max_v | max 0.1 | works | 0.01343 | 0.01599 | 0.01126 | 0.01624 | 0.01162 | 0.01255 | 0.01171 |
| zero_code_snk0_max_v | max 0.1 | works | 0.05834 | 0.04598 | 0.07564 | 0.04762 | 0.06417 | 0.05678 | 0.08572 |
| zero_code_snk6_max_v | max 0.1 | works | 0.007051 | 0.005196 | 0.01708 | 0.005441 | 0.006865 | 0.00826 | 0.02206 |
| unselected_src6_max_v | max 0.1 | works | 0.0071 | 0.006698 | 0.01026 | 0.007029 | 0.007962 | 0.007151 | 0.01003 |
| unselected_snk6_max_v | max 0.1 | works | 0.01246 | 0.01207 | 0.01466 | 0.01025 | 0.01165 | 0.01432 | 0.01655 |
| skew_rise_all_ps |  | figure | 28.38 | 57.61 | 26.23 | 55.95 | 36.84 | 26.52 | 21.92 |
| delay_pulse_to_output_ps |  | figure | 539.6 | 628.7 | 565.2 | 625.6 | 775.1 | 386.8 | 498 |
| pulse_width_out_ps |  | figure | 2083 | 2098 | 2081 | 2098 | 2079 | 2086 | 2080 |
| run | | | ran | ran | ran | ran | ran | ran | ran |
| CPU s | | | 361 | 185 | 162 | 159 | 196 | 190 | 184 |

### loopfilter

| Figure | Limit | Kind | tt | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|---|
| tap_nonmonotonic_steps | max 0 | works | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| settle_ns_from_0v_to_tap255 | max 340 | works | 267.7 | 382.4 miss | 237.5 | 329.5 | 273.6 | 272.4 | 263.8 |
| settle_ns_from_vdd_to_tap0 | max 340 | works | 228.2 | 289.8 | 218.9 | 244.9 | 219.6 | 248 | 248.6 |
| settle_ns_from_0v_to_tap255 | max 300 | plan | 267.7 | 382.4 miss | 237.5 | 329.5 miss | 273.6 | 272.4 | 263.8 |
| settle_ns_from_vdd_to_tap0 | max 300 | plan | 228.2 | 289.8 | 218.9 | 244.9 | 219.6 | 248 | 248.6 |
| r1_kohm |  | figure | 10.44 | 12.13 | 8.336 | 9.169 | 6.318 | 15.09 | 10.35 |
| r3_kohm |  | figure | 16.46 | 26.99 | 12.76 | 22.65 | 11.15 | 22.69 | 15.52 |
| tap_step_max_mv |  | figure | 3.195 | 2.859 | 2.921 | 2.647 | 2.195 | 3.918 | 3.591 |
| tap_error_max_mv |  | figure | 1.753 | 2.301 | 1.312 | 2.644 | 1.967 | 1.1 | 1.749 |
| settle_ns_tap0_to_tap255 |  | figure | 259.4 | cut | cut | cut | cut | cut | cut |
| standby_1ms_vctrl_change_mv_pre_high |  | figure | -0.0033 | cut | cut | cut | cut | cut | cut |
| run | | | ran | ran | ran | ran | ran | ran | ran |
| CPU s | | | 489 | 370 | 368 | 400 | 401 | 379 | 394 |

### chargesense

| Figure | Limit | Kind | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|
| decision_delay_ns | max 8 | works | 3.44 | 3.396 | 3.185 | 4.694 | 2.056 | 3.193 |
| threshold_gap_mv | min -1 | works | -3.221 miss | 0.0451 | -3.569 miss | 0.0252 | 0.1086 | 0.0255 |
| offset_mv | -0.1 to 0.1 | plan | 0.2999 miss | -1.21 miss | 0.3449 miss | 1.293 miss | -1.107 miss | 1.09 miss |
| largest_signal_read_wrong_mv |  | figure | 1.911 | 1.187 | 2.13 | 1.28 | 1.053 | 1.077 |
| kickback_az_rise_mv |  | figure | 0.3753 | 0.1588 | 0.3898 | 0.1197 | 0.05938 | 0.1987 |
| power_uw_one_sample_in_32 |  | figure | 74.99 | 143.5 | 58.54 | 128.3 | 133.3 | 192.4 |
| ib_cmp_ua |  | figure | 3.495 | 8.893 | 4.151 | 10.94 | 2.68 | 7.227 |
| run | | | ran | ran | ran | ran | ran | ran |
| CPU s | | | 337 | 297 | 325 | 291 | 264 | 269 |

The comparator was rerun at all six crossings after MPX was shortened to 0.6 µm and MZD1 to 0.15 µm, and after the deck was made to run 4 ns past its last period, so that the last cycle's decision is read inside the run (`python3 benches/crossings.py --blocks chargesense --jobs 2` at ec27e2d, schematic).

| Figure | Limit | Kind | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|
| decision_delay_ns | max 8 | works | 1.571 | 1.434 | 1.455 | 2.019 | 0.9374 | 1.34 |
| threshold_gap_mv | min -1 | works | -3.228 miss | 2.324 | -3.577 miss | 2.576 | 1.833 | 2.255 |
| offset_mv | -0.1 to 0.1 | plan | 0.3001 miss | -0.03885 | 0.3455 miss | -0.01215 | -0.09415 | -0.06455 |
| largest_signal_read_wrong_mv |  | figure | 1.914 | 0 | 2.134 | 0 | 0 | 0 |
| power_uw_one_sample_in_32 |  | figure | 45.53 | 138.8 | 53.16 | 92.42 | 132.1 | 188.4 |
| CPU s | | | 336 | 311 | 317 | 305 | 238 | 249 |

At the four crossings where every decision followed the sign (gap above 1.8 mV), the threshold lies only somewhere within the gap, so those offsets meet the plan's limit in name alone. With MZD1 still at 0.2 µm, ff_wcs_1v26_m40 had put the threshold at −1.03 mV, and the other five crossings gave the same pattern as above.

### outbuf

| Figure | Limit | Kind | tt | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|---|
| held_out_max_v | max 0.1 | works | 0.0008811 | 0.0007435 | 0.0009651 | 0.0007472 | 0.000775 | 0.0009222 | 0.001058 |
| rise_ps |  | figure | 194.7 | 241.7 | 176.2 | 241.2 | 274 | 136.9 | 155.8 |
| fall_ps |  | figure | 167.4 | 208 | 176.3 | 207.7 | 240.9 | 126.3 | 155.7 |
| delay_ps |  | figure | 204.8 | 270.3 | 186.7 | 269.6 | 285.8 | 147.7 | 161.8 |
| power_outbuf_960_mw |  | figure | 0.366 | 0.3296 | 0.333 | 0.3287 | 0.3267 | 0.4073 | 0.4089 |
| run | | | ran | ran | ran | ran | ran | ran | ran |
| CPU s | | | 1 | 2 | 1 | 1 | 1 | 1 | 1 |

### divider

| Figure | Limit | Kind | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|
| period_errors | max 0 | works | 0 | 5 miss | 0 | 0 | 0 | 5 miss |
| sample_errors_m2 | max 0 | works | 0 | 6 miss | 0 | 0 | 0 | 6 miss |
| pulse_width_m2_min_periods | 1.5 to 2.5 | works | 1.949 | 1.968 | 1.948 | 1.947 | 1.972 | 1.972 |
| pulse_width_m2_max_periods | 1.5 to 2.5 | works | 1.95 | 1.969 | 1.95 | 1.95 | 1.974 | 1.974 |
| clock_ghz |  | figure | 1.4 | 1.4 | 1.4 | 1.4 | 1.4 | 1.4 |
| first_edge_vco_periods |  | figure | 1 | 1 | 1 | 1 | 1 | 1 |
| sample_output_delay_m2_max_ps |  | figure | 287.3 | 195.4 | 283.9 | 294.7 | 157.2 | 168.4 |
| power_mw |  | figure | 0.377 | 0.4344 | 0.3758 | 0.3759 | 0.5166 | 0.5469 |
| run | | | ran | ran | ran | ran | ran | ran |
| CPU s | | | 421 | 405 | 415 | 419 | 364 | 345 |

### divider_count

| Figure | Limit | Kind | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|
| count_error_0 | 0 to 0 | works | not printed | not printed | not printed | not printed | not printed | 512 miss |
| count_change_after_30ns_0 | 0 to 0 | works | not measured | not measured | not measured | not measured | not measured | 2048 miss |
| run | | | failed, deck error of the first short form | failed, same | failed, same | failed, same | failed, same | ran |
| CPU s | | | 1 | 1 | 1 | 1 | 1 | 213 |

### vco

| Figure | Limit | Kind | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|---|---|
| fmin_mhz | max 500 | row | 248.5 | 337.1 | 288.3 | 299.9 | 299 | 309.4 |
| fmax_mhz | min 960 | row | 1229 | 1825 | 1306 | 1298 | 1915 | 1983 |
| overlap_pct | min 5 | row | 11.59 | 7.698 | 10.07 | 5.165 | 16.38 | 9.332 |
| divider_errors | max 0 | works | 0 | 0 | 0 | 0 | 0 | 0 |
| counter_error | max 0 | works | 0 | 0 | 0 | 0 | 0 | 0 |
| outbuf_missed | max 0 | works | 0 | 0 | 0 | 0 | 0 | 0 |
| step_max_pct | max 3.5 | plan | 4.433 miss | 4.588 miss | 4.066 miss | 3.92 miss | 5.282 miss | 5.2 miss |
| tuning_min_pct | min 13 | plan | 16.42 | 12.46 miss | 14.46 | 9.213 miss | 22.26 | 14.73 |
| kvco_spread_pct | max 10 | plan | 9.815 | 12.26 miss | 9.931 | 10.61 miss | 6.54 | 10.97 miss |
| band0_low_mhz |  | figure | 248.5 | 337.1 | 288.3 | 299.9 | 299 | 309.4 |
| band63_high_mhz |  | figure | 1229 | 1825 | 1306 | 1298 | 1915 | 1983 |
| kvco_960_mhz_per_v |  | figure | 363.9 | 343.6 | 348.2 | 233.2 | 501.8 | 430.6 |
| check_mhz |  | figure | 1376 | 2044 | 1463 | 1454 | 2145 | 2220 |
| divider_periods |  | figure | 2 | 3 | 2 | 2 | 4 | 4 |
| run | | | ran | ran | ran | ran | ran | ran |
| CPU s | | | 296 | 335 | 297 | 290 | 338 | 341 |

## Misses

Every miss below is kept, with its cause as far as it is known, in a note of its own. None was mended here, because none had a small and clearly right fix, so no signed-off bench needs a rerun. Each stands in `signoff/pending`.

| Block | Crossing | Miss | Kind | Note |
|---|---|---|---|---|
| `divider` | `ff_1v14_125`, `ff_wcs_1v26_125` | 5 of 12 periods counted wrong at 1.40 GHz (a ratio of 16 or more after another loses 8, a change across 15/16 takes the previous count), so 6 sample-cycle edges wrong; the same with the bench's ratio delay at 0 | works | divider at ff and 125 °C |
| `chargesense` | `ss_1v14_m40`, `ss_bcs_1v14_m40` | decisions mixed over 3.2 and 3.6 mV, so `residue` no longer follows the sign of the charge | works | comparator at the crossings |
| `chargesense` | `ff_1v14_125`, `ss_bcs_1v14_125`, `ff_wcs_1v26_m40`, `ff_wcs_1v26_125` | threshold of −1.2, +1.3, −1.1 and +1.1 mV against the aim of 0.1 mV (at the other two the decisions have no single threshold) | plan | comparator at the crossings |
| `pfd` | `ss_1v14_m40`, `ss_bcs_1v14_m40`, `ss_bcs_1v14_125` | reset pulse of 328, 324 and 335 ps against 150 to 300 ps | plan | PFD reset pulse with slow devices |
| `vco` | `ff_1v14_125`, `ss_bcs_1v14_125` | least tuning of a band 12.5 and 9.2 % against 13 % | plan | ring tuning at the hot crossings |
| `vco` | `ff_1v14_125`, `ss_bcs_1v14_125`, `ff_wcs_1v26_125` | Kvco departs from its band mean by 12.3, 10.6 and 11.0 % against ±10 % (already pending at ff_cold's 125 °C end) | plan | ring tuning at the hot crossings |
| `vco` | all six | band step 3.9 to 5.3 % against 3.5 % (already pending from the signed-off corners) | plan | ring's band steps |
| `loopfilter` | `ss_1v14_m40` | precharge from 0 V to tap 255 settles in 382 ns, beyond the sequencer's hold of 340 ns | works | filter at −40 °C |
| `loopfilter` | `ss_1v14_m40`, `ss_bcs_1v14_m40` | the same precharge in 382 and 329 ns against the plan's 300 ns | plan | filter at −40 °C |
| `loopfilter` | `ss_1v14_m40`, `ss_bcs_1v14_m40`, `ff_wcs_1v26_m40` | R3 with its switch 27.0, 22.6 and 22.7 kΩ against the plan's 17 kΩ | plan | filter at −40 °C |
| `divider_count` | `ff_wcs_1v26_125` | at 2.5 GHz the count was 512 high and moved by 2048 in the 30 ns after the window closed (bits 9 and 11 changed unclocked) | works | counter at ff and 125 °C |
| `divider_count` | the other five | not run: the short form's first copy failed on an error of the cut itself (a one-value `compose` is a scalar that the deck indexes), and the mended form ran only at `ff_wcs_1v26_125` in the time; the vco bench's speed check counted right at every crossing, over 16 ns only | works | |

Close to a limit but within it:
- The ring's least overlap was 5.17 % at `ss_bcs_1v14_125`, against the 5 % row, over the measured pairs of bands only.
- At 1.14 V and 125 °C the replica buffer's output fell 51 to 81 mV behind `vcp` at the top of the control window, and the UP current at code 63 lost 8 to 11 % at VDD − 0.3 V (note on the pump's replica and headroom). The plan sets no number for either.
- The bias block's outputs span a factor of about 4 over the crossings (`ib_amp` 5.4 µA at `ff_wcs_1v26_m40` to 21.8 µA at `ss_bcs_1v14_125`), which the comparator's current and power follow.
- R1 with its switch runs from 6.3 kΩ (`ss_bcs_1v14_125`) to 15.1 kΩ (`ff_wcs_1v26_m40`). The pump reference follows R1, so the loop gain holds, but the R1–C1 zero moves with R1·C1, by about 1.8 times between `ss_bcs_1v14_125` and tt. The model was not run at the crossings, so bandwidth and phase margin there are not known.

## CPU

User and system CPU seconds of each run (ngspice alone, or the vco bench with all its ngspice runs), one thread a run, two runs at once. The `divider_count` runs of 1 s are the failed first copies. Besides these, the whole decks at tt took 6 to 489 s (table above), the divider's diagnostic rerun 408 s, and runs stopped before their end when their forms were cut (about 3,200 s in all, most of it two whole divider decks stopped after about 1,000 s each) are not counted.

| Block | `ss_1v14_m40` | `ff_1v14_125` | `ss_bcs_1v14_m40` | `ss_bcs_1v14_125` | `ff_wcs_1v26_m40` | `ff_wcs_1v26_125` | Crossings in all |
|---|---|---|---|---|---|---|---|
| `vco` | 296 | 335 | 297 | 290 | 338 | 341 | 1897 |
| `bias` | 7 | 7 | 7 | 7 | 9 | 7 | 44 |
| `pfd` | 85 | 86 | 90 | 87 | 88 | 78 | 514 |
| `cpdac` | 210 | 206 | 217 | 185 | 194 | 138 | 1150 |
| `dacdrv` | 185 | 162 | 159 | 196 | 190 | 184 | 1076 |
| `loopfilter` | 370 | 368 | 400 | 401 | 379 | 394 | 2312 |
| `chargesense` | 337 | 297 | 325 | 291 | 264 | 269 | 1783 |
| `outbuf` | 2 | 1 | 1 | 1 | 1 | 1 | 7 |
| `divider` | 421 | 405 | 415 | 419 | 364 | 345 | 2369 |
| `divider_count` | 1 | 1 | 1 | 1 | 1 | 213 | 218 |
| all | 1914 | 1868 | 1912 | 1878 | 1828 | 1970 | 11370 |
