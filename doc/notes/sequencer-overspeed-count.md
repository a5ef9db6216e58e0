# Sequencer: a count left running after the overspeed check opens the loop

## What we found

When a count in CLOSED reads above LOCK.overspeed, `rtl/sequencer.sv` calls `open_and_precharge()` on the edge that sees `count_done`. On that same edge `count_start` is still high, because CLOSED asks for a new count whenever the count engine is idle, and `count_abort` does not include this transition. The count engine therefore starts another count while the filter is precharged at the old band. Its window takes the length asked for when it opens, which in PRECHARGE is the coarse search's 16 cycles.

The precharge lasts 16 cycles, so that count is still running when BAND_SEARCH begins. The search's first request is ignored because the engine is busy, and the first `count_done` it sees is the stray count, made at the band that tripped the check. The first trial, band 32, is therefore judged fast without being counted, and its bit is cleared.

We saw this in Icarus with `rtl/sequencer.sv` alone, preset in CLOSED at band 63 with a count input of 1500 at band 63 and 20·band + 200 elsewhere. After the check tripped, `win` rose again one cycle into PRECHARGE, band 32 was never counted, and the search went on from band 16.

## Effect

Where the right band is 32 or more, the search ends one bit low, at band 31 or below, and the loop cannot reach the target. 960 MHz lies at band 51 at tt (the power bench's presets), so this is the usual case. The loop then rails `vctrl` and slips, and a second slip in the same direction starts another search, which starts clean because that path aborts the count. The search after an overspeed trip is therefore not the ordinary acquisition, and lock comes one search later.

## Fix

The overspeed condition in CLOSED is now `overspeed_trip`, and `count_abort` includes it, so the count engine stops on the edge that opens the loop, as on the restart and research paths. With the precharge hold of 25 cycles the stray count ended inside the precharge in `tb/tb_sequencer.sv`, so the search was not misled there, but a count window still opened during the precharge. The bench's case "overspeed at a high band" locks at N = 19.2 on band 46, trips the check and requires that no count window opens during the precharge that follows. It failed before the fix and passes with it (`make rtl-test`), and the search after the trip finds band 46 again.
