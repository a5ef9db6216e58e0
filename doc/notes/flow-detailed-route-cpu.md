# Flow: detailed routing dominates the bench's CPU time

The logic maps to about 10,900 cells on the kit (1,280 flip-flops with reset, 790 `mux2` cells that stand in for load enables, and about 1,100 buffers that the fanout limit of 8 calls for). The whole bench took 5,729 CPU s and 40 minutes on 3 threads (`signoff sim signoff/runtilesynth.toml flow --corner tt`). Synthesis, floorplan, placement and the clock tree took 415 CPU s, global routing with its timing repair 580 s, detailed routing 4,578 s (28 minutes) and the final report with extraction 86 s. Two complete runs gave the same netlist, slack and violation counts. The aim of well under 10 CPU minutes for the whole bench is out of reach with this netlist on this kit.

Where the router's time goes, from `5_2_route.log` of the second complete run:

| Step | CPU | Violations after it |
|---|---|---|
| Pin access | 7.0 min | |
| Iteration 0 | 23.1 min | 4,016 |
| Iteration 1 | 20.7 min | 1,735 |
| Iteration 2 | 16.9 min | 1,767 |
| Iteration 3 | 7.3 min | 71 |
| Iteration 4 | 0.2 min | 0 |

Global routing leaves Metal2 at 35 % and Metal3 at 28 % of capacity with no overflow, and puts almost nothing on Metal4 and Metal5, yet the first detailed pass finds 2,650 shorts and spacing faults on Metal2. The kit's Metal2 has a minimum area of 0.144 um², so every via landing on a pin needs a stub about 0.7 um long, and the stubs of neighbouring pins collide. The track pitches of 0.48 um across and 0.42 um up and the layer adjustment of 0.3 are in use from the first run.

## Fix

We ran the flow once more by hand (`make -f $FLOW_HOME/Makefile` with `flow/config.mk` and two settings added, in a folder of its own, on 3 threads) with cell padding in placement (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`) and without the repair after global routing (`SKIP_INCREMENTAL_REPAIR = 1`). Both are now in `flow/config.mk`.

| Figure | Before | With padding, no repair after global routing |
|---|---|---|
| Violations after the first pass | 4,016 | 3,423 |
| Detailed route, first routing | 68 CPU min | 45 CPU min |
| Whole flow, user and system CPU | 5,729 s (bench, with its measurements) | 4,028 s (flow alone) |
| Wall time on 3 threads | 40 min | 31 min |
| Cells | 10,919 | 11,049 |
| Setup slack, slow Liberty | 0.685 ns | 0.194 ns |
| Hold slack, fast Liberty | 0.103 ns | 0.102 ns |
| Routing and antenna violations | 0 | 0 |
| Power at the typical Liberty | 16.4 mW | 17.8 mW |

The slack and power of the second column were read by `flow/run_flow.py`'s own measurement sessions on that run's database. A second spreading of the cells (`PLACE_DENSITY_LB_ADDON = 0.1`, no padding) left 3,907 violations after the first pass, so it was stopped there. Without the late repair the setup slack at the slow corner falls to 0.19 ns, which still meets the row. The flow is still about 67 CPU minutes, far over the aim, and stands in `signoff/pending`.

## Routing layers

Global routing put nearly every route on Metal2 and Metal3, the layers that also carry the pin-access stubs and vias, and left Metal4 and Metal5 almost empty. We tried holding back capacity of the two lower layers in global routing (`flow/fastroute.tcl`), so that the longer runs go up, and the first detailed pass leaves fewer violations. The stage reports (`SKIP_REPORT_METRICS = 1`) and the IR drop analysis of the final report (`PWR_NETS_VOLTAGES` and `GND_NETS_VOLTAGES` empty) are now off, because no row reads them. With the reports off, a run gave databases identical to the last bit (same SHA-1 of every `.odb` up to global routing) to a run with them on. The settings taken, Metal2 alone at 0.7 on three threads, are in the section on power and threads below.

The trials below ran by hand at 48c10e6, two at a time on one thread each. Each ran `make -f $FLOW_HOME/Makefile` in a folder of its own with a configuration that includes `flow/config.mk` and adds the trial's settings, and then the measurement sessions of `flow/run_flow.py` on that folder. The machine carried other work throughout, so CPU seconds of separate runs differ by up to about 20 % for the same work (the same steps of the bench run and of trial E, which have the same settings, differ that much).

| Trial | Settings added to the configuration at 48c10e6 | Violations after the first pass | First pass CPU | Outcome |
|---|---|---|---|---|
| Baseline | none | 3,404 | 713 s | see the table below |
| A | `CORE_UTILIZATION = 30`, `PLACE_DENSITY = 0.45` | 3,390 | 619 s | stopped after the first pass, no gain for a 50 % larger core |
| B | Metal2 adjustment 0.7 | 2,180 | 553 s | stopped in the second pass |
| C | Metal2 0.8, Metal3 0.5 | 1,846 | 396 s | complete, all rows met |
| D | B with the stage reports and IR drop analysis off | | | stopped after global routing, databases identical to B |
| E | Metal2 0.9, Metal3 0.7, reports and IR drop analysis off | 1,826 | 351 s | complete, all rows met, 0.7 mW more power |

Trial A's 30 % utilization gave a 784 um die in place of 646 um and longer wires (538,791 um after the first pass against 455,190 um in B), which cancelled the extra room. A run meant as a second baseline read the new `flow/fastroute.tcl`, which was edited into the worktree while it was in synthesis, because the flow reads its configuration again at every step. Its first pass matched trial E exactly (1,826 violations), and it was stopped there.

The baseline column is `flow/config.mk` at 48c10e6 (every layer at 0.3, stage reports on) on one thread, run the same way as the trials. The bench run is `signoff sim signoff/runtilesynth.toml flow --corner tt` at f500e10, which holds the settings of trial E. CPU is user and system time on one thread, from the step logs of each run.

| Step | Baseline | Trial C | Trial E | Bench run at f500e10 |
|---|---|---|---|---|
| Synthesis | 52 s | 50 s | 53 s | 51 s |
| Floorplan | 34 s | 35 s | 25 s | 21 s |
| Placement | 137 s | 140 s | 104 s | 113 s |
| Clock tree | 52 s | 38 s | 19 s | 21 s |
| Global route, with its pin access and antenna repair | 142 s | 131 s | 107 s | 135 s |
| Detailed route, pin access | 38 s | 34 s | 35 s | 37 s |
| Detailed route, passes (violations after each) | 713 s (3,404), 655 s (1,173), 540 s (1,074), 233 s (46), 7 s (0) | 396 s (1,846), 443 s (200), 292 s (155), 96 s (0) | 351 s (1,826), 412 s (129), 179 s (57), 87 s for three more (1, 1, 0) | 416 s (1,826), 307 s (129), 124 s (57), 92 s for three more (1, 1, 0) |
| Detailed route, second routing after the antenna repair (1 diode), with its pin access | none, no diode | 366 s | 416 s | 360 s |
| Detailed route, whole step | 2,253 s | 1,686 s | 1,544 s | 1,397 s |
| Fill and final report with extraction | 85 s | 57 s | 28 s | 24 s |
| Measurement sessions | 58 s | 46 s | 61 s | 56 s |
| Whole bench, `cpu_s` | 2,812 s | 2,183 s | 1,941 s | 1,817 s |
| Wall time, one thread | 46 min | 36 min | 32 min | 30 min |
| Setup slack, slow / fast Liberty | 0.1811 / 2.4012 ns | 0.3052 / 2.3720 ns | 0.3213 / 2.3850 ns | 0.3213 / 2.3850 ns |
| Hold slack, slow / fast Liberty | 0.2877 / 0.0900 ns | 0.2944 / 0.0921 ns | 0.2997 / 0.0933 ns | 0.2997 / 0.0933 ns |
| Routing and antenna violations | 0 | 0 | 0 | 0 |
| Power at the typical Liberty | 19.13 mW | 20.09 mW | 19.85 mW | 19.85 mW |
| Cells, cell area, core area | 12,105, 181,389 um², 371,867 um² | 12,184, 183,906 um², 371,867 um² | 12,202, 183,928 um², 371,867 um² | 12,202, 183,927 um², 371,867 um² |

Trial E and the bench run gave the same violations after every pass, the same slack, power, cell count and area, so the settings are deterministic. `/usr/bin/time` on the whole `signoff sim` command gave 1,823 CPU s and 30 min 21 s.

Against the baseline on one thread, the bench takes 35 % less CPU (1,817 against 2,812 s) and 30 min of wall time against 46. The setup slack at the slow corner rises from 0.18 to 0.32 ns, the hold slack stays at 0.09 ns, and the wires that go up add 0.7 mW (19.13 to 19.85 mW). The baseline needed no antenna diode after detailed routing, so it had no second routing.

The bench now takes about half the CPU of the `.ci/run` at 9d838e3 (3,703 s on three threads) and two thirds of that at 613f34d (2,854 s), but it is still far over the aim of well under 1,000 s. What is left:

- The first three passes each take 2 to 7 CPU minutes even with few violations, and the second routing after the antenna repair costs 360 to 420 s for one diode, because its first pass again covers the whole die. A margin on the antenna repair after global routing might avoid that diode, but the kit's global route script has no setting for it, and we did not try it.
- The routed logic draws 19.85 mW, 0.7 mW more than the baseline, against 18.1 mW in the README's run at 48786b8 (the sequencer has changed since). That is inside the 22 mW of `logic_power`, but with the analog core's 2.1 mW of that run the sum reaches 21.95 mW against the 22 mW goal.

## Power and threads

Trial E adds 0.7 mW of wire power to the logic. With the analog core's 2.69 mW at tt in the loop bench (the `.ci/run` at df85584 and the bench by hand at 48c10e6), the total-power goal would read 22.54 mW against 22 mW, where the baseline's 19.13 mW gives 21.82 mW. So we ran trial B (Metal2 alone at 0.7) to its end with the reports off, and E and the baseline again, each on three threads, to compare threads on the same settings. The three ran by hand on the flow configuration at a2ce8ff (reports off, Metal2 and Metal3 as E) with the trial's `flow/fastroute.tcl` and `NUM_CORES = 3`, the baseline and B with their own `FASTROUTE_TCL`, E and the baseline side by side and B beside the baseline's second half, on a machine that carried other work.

| Figure | Baseline layers, reports off, three threads | Trial B, three threads | Trial E, three threads |
|---|---|---|---|
| Violations after the first pass | 3,404 | 2,180 | 1,826 |
| Whole flow and measurements, CPU | 3,279 s | 2,282 s | 1,952 s |
| Wall time | 21 min | 16 min | 13 min |
| Setup slack, slow / fast Liberty | 0.1811 / 2.4012 ns | 0.2395 / 2.4123 ns | 0.3213 / 2.3850 ns |
| Hold slack, slow / fast Liberty | 0.2877 / 0.0900 ns | 0.2902 / 0.0952 ns | 0.2997 / 0.0933 ns |
| Routing and antenna violations | 0 | 0 | 0 |
| Power at the typical Liberty | 19.13 mW | 19.03 mW | 19.85 mW |
| Cells, cell area | 12,105, 181,389 um² | 12,108, 181,406 um² | 12,202, 183,928 um² |

E on three threads gave the same slack, power and cells as on one thread, at 1,952 against 1,941 and 1,817 CPU s, so the threads cost a few percent of CPU. The baseline took 3,279 CPU s on three threads against 2,812 s on one.

We take trial B's Metal2 adjustment of 0.7 with the reports off, on three threads (`NUM_CORES = 3`, as before). It cuts the flow's CPU by about 30 % against the baseline on the same threads and keeps the power at 19.03 mW, so the goal stays at about 21.7 mW. One thread would save a few percent of CPU, but the flow is one of the last runs that the sign-off starts, and 30 minutes of wall time there would set the end of CI.
