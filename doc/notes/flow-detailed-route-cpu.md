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

Not tried yet, each needing a full run:

- a larger layer adjustment on Metal2 alone, to move routes to Metal4 and Metal5
