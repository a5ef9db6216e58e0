# Lock detector: one slip counted twice

## What failed

In `tb_lock_detect` (RTL in Icarus, behavioural divider) a slip of three cycles in a row forced a band re-search, although it was a single event.

## Cause

After the first slip the detector took the present difference as its new baseline at once. The divider's count was then still moving (the third dropped edge, and at that time a sample on the rising reference edge that could read either neighbour), so the difference reached 2 again, in the same direction and within 1024 cycles, which is the rule for a re-search.

## Fix

After a slip the baseline follows the difference for four reference cycles, as it does after the loop closes, before the window restarts. A burst of slips now counts once. A ring 1 % slow still slips about every 100 cycles, so its second slip comes well after the four cycles and forces the re-search (277 cycles after the ring was put off frequency in the same run).
