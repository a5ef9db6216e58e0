# Model: ring count left over from an aborted window

A DIVIDE write while locked (15.0 to 15.25 at the plan's parameters) searched down to band 31, whose top end is 725 MHz, for a 762.5 MHz target, and the loop never locked. The first trial of the search, band 32, had counted as too fast.

## Cause

In closed loop the logic counts the ring continuously for the overspeed check. The DIVIDE write aborts that count, so `win` falls and `clr` rises on the same reference edge. The analog half took the clear first and then closed the window, which added the ring cycles of the aborted window back onto the cleared count. The first window of the search started from that remainder.

## Fix

The analog half now closes the window before it applies a clear, holds the count at zero while `clr` is high, and starts counting only when `clr` is low and `win` is high. The re-search then picks band 39 (758 MHz in the middle of the window) and the loop locks about 9 us after the write.
