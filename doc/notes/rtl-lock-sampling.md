# Lock detector: a slip of two read as one

## What failed

In the logic bench around the model, a slip of two cycles behind did not set `lock_lost`. The divider's count was two edges behind for seven reference cycles before the loop won one period back, but the detector read a difference of +1 at most.

## Cause

The divider's Gray count was sampled on the rising reference edge. In lock the divider edges fall within a few ns of the reference edges, on either side, so the sample flickered between two neighbouring values. The baseline taken at closure could sit on either of them, and with the edges later on the other side the whole difference moved by one. A slip of two then read as one, below the loss threshold of two.

## Fix

The first synchronizer flop now samples on the falling reference edge, half a period away from the divider edges in lock, and the second flop retimes it on the rising edge. The difference in lock is then exactly zero, and a slip of two reads two in both directions. `tb_lock_detect` has a case that takes the baseline with the divider edges 2 ns behind the reference, moves them 2 ns ahead and slips two cycles for seven cycles. It passes with the falling-edge sample and fails with a rising-edge sample (RTL in Icarus). During acquisition, when the divider edges pass through the falling edge, the sample still reads one of two neighbours because only one Gray bit changes per edge.

Note that the fixed-window detector of the lock-window fault counts between rising reference edges, as in the first plan, and fails in fractional lock for the flicker described above.
