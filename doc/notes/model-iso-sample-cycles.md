# Sample cycles in the model

The filter's iso switches part R1 and R3 from `vcp` for one divider cycle on each sample cycle, so that C2 alone holds that comparison's net charge until the strobe. The model now follows them in its time-domain loop and, as a mean over the marks, in the sampled loop that gives the bandwidth, the margin and the jitter.

## Time-domain loop

- The filter has a third exact mode besides precharge and normal. While iso is high, C2 alone takes the pump and DAC current, C1 and C3 keep their charge (the standby leakage into C1 still acts), `vctrl` stands still and the ring runs on at the held `vctrl`.
- M+2 ring periods after every divider edge, counted in ring cycles from the edge as the DAC pulse is, iso takes the mark of the coming comparison. A marked comparison therefore holds iso from E + (M+2)T to E+1 + (M+2)T, as the divider does.
- The residue is still the sign of the comparison's net charge, which C2 alone holds at the strobe.
- `loop.run` takes `samples`, the numbers of the divider edges whose comparisons are marked. Without it nothing is marked, and a 300-cycle fractional run on the plan's parameters gives the same result as before, bit for bit.
- In the logic bench and the model bench's sequences the mark is the RTL's `sample`, which the testbench reads only when it wakes. After each divider edge the model therefore asks for a wake before iso takes the mark. It asks for the end of the testbench's 3 ns divider pulse, which is a wake the testbench already has, or for M+1.5 ring periods after the edge where the ring runs faster than 1.33 GHz at M = 2. A mark that has not been given by then stops the model with an error. A slip that jumps the ring past that point takes the comparison as unmarked, because no wake is left to read it.

## Sampled loop

The marks come from the logic's pseudo-random sequence and do not depend on the loop's state. The mean response of the ring's phase to one pulse's charge is then exact if each part of a reference period is taken as the mix of the two filters, 31/32 joined and 1/32 isolated. The state (`vcp`, R1-C1 node, `vctrl`, ring phase) is stepped by matrix exponentials from the pulse to M+2 ring periods after it, over whole periods, and on to the next reading of the phase. `bw_mhz`, `pm_deg` and the closed-loop transfer of the jitter budget all come from this mean loop. With no marks it gives the former partial-fraction form to within 1e-9 (`tests/test_linear.py`). The spectra keep a loop without marks for their closed forms, because their time-domain runs mark nothing.

With a share p of sample cycles the filter stands still for p of the time while the ring runs on. That is the same as R1 and R3 scaled by 1/(1 - p), so the proportional gain rises by 1/31, 3.2 %. On the plan's loop (model, plan parameters) the open-loop gain at the crossover rises by 2.9 to 3.0 % at 500, 730 and 960 MHz. The bandwidth rises from 2.05 to 2.13 MHz, and the margin falls by 0.5°.

An estimate of about 1 % counts only the M+2 periods after the pulse, and that part alone gives 1.2, 0.8 and 0.6 % at 500, 730 and 960 MHz in the same loop. The part of the cycle before the pulse is not free. Iso starts M+2 periods after the previous pulse, when most of that pulse's charge is still on C2 (R1·C2 is about 24 ns). It then stops the charge moving to C1 and holds `vctrl` where it stands for the rest of the cycle.

Held after every pulse for M+2 periods (500 MHz, M = 2, 8 ns of 20), the same loop gives a proportional gain up by 1.54 at 1 MHz and a bandwidth of 3.21 MHz. The estimate of the design review (DR16), with R1 and R3 scaled by 20/12, gives 1.6 and the same 3.21 MHz. It gives a margin of 46.9° where the model gives 39.2°, because the estimate leaves out that `vctrl` also stands still for 8 ns after each pulse. The tests hold both comparisons.

## Figures

All runs are `signoff sim signoff/runtilesynth.toml model --corner CORNER`, model. Before and after use the same block parameters measured on the schematic (identical `params.json` at each corner). "Before" ran on a copy of 242fe21 and "after" on the same blocks with the model of this change. Jitter is an estimate from simulated sensitivities and device noise.

| Figure | Corner | 500 MHz before | after | 730 MHz before | after | 960 MHz before | after |
|---|---|---|---|---|---|---|---|
| Bandwidth (MHz) | tt | 1.947 | 2.027 | 2.345 | 2.438 | 1.846 | 1.920 |
| Phase margin (°) | tt | 60.76 | 60.31 | 59.91 | 59.18 | 60.89 | 60.50 |
| Jitter (ps) | tt | 8.151 | 8.116 | 6.275 | 6.272 | 5.545 | 5.530 |
| Bandwidth (MHz) | ff_cold | 2.069 | 2.153 | 2.453 | 2.555 | 2.116 | 2.201 |
| Phase margin (°) | ff_cold | 60.87 | 60.65 | 60.67 | 60.18 | 60.88 | 60.61 |
| Jitter (ps) | ff_cold | 9.201 | 9.120 | 6.612 | 6.584 | 5.416 | 5.394 |
| Bandwidth (MHz) | ss_hot | 2.240 | 2.327 | 2.266 | 2.353 | 2.234 | 2.320 |
| Phase margin (°) | ss_hot | 59.69 | 58.92 | 59.61 | 58.82 | 59.71 | 58.93 |
| Jitter (ps) | ss_hot | 8.503 | 8.470 | 6.712 | 6.699 | 6.173 | 6.158 |

Relock stays at 1.08, 0.98 and 0.84 us (tt, ff_cold, ss_hot), and the frequency step at 8.34, 7.90 and 7.42 us. The spectra's figures do not move. The lowest margin is 58.82° (ss_hot, 730 MHz).

The bandwidth rises by about 4 % at every output, and at ff_cold its highest value, 2.555 MHz at 730 MHz, is within 0.05 MHz of the 2.6 MHz limit. The same run on the filter schematic with its iso switches, before that schematic was committed, measured R1 at 11.1 kΩ and R3 at 18.4 kΩ at tt (the switches in series) and gave 2.521 MHz at tt and 2.619 MHz at ff_cold, both at 730 MHz. The second misses the limit. The fix belongs to the filter. R1 and R3 should be shortened so that each resistance with its switch, scaled by 32/31, comes back to the value the loop was set for. At tt that puts R1 with its switch at about 10.5 kΩ.

## Run time

The testbench's wakes after each divider edge are shared with the end of its divider pulse, so the logic bench wakes the model as often as before. The cocotb profiler over the logic bench's cases `dac_gain_right` and `opposite_trim_errors` counted 52,107 wakes before and 52,115 after, and 38.3 s before and 40.1 s after. The model bench's `sequences_cpu_s` went from 25.4 to 27.3 s at ss_hot, where before and after ran side by side. The runs at tt and ff_cold did not run side by side, and their unchanged ngspice part varied by up to 40 % between them on the shared machine. The sampled loop's matrix exponentials add well under a second a corner.
