# Logic bench: injecting a slip of two cycles

The slip cases must move the divider's edge count by two against the reference. Our first injection ran the ring at twice its frequency for 40 ns. The lock detector never saw a difference of two.

## Cause

The PFD sees a frequency burst as phase error while it lasts, and pumps DN for most of the 40 ns. The loop then slows the ring far enough to give the two cycles back, so the count returned to where it was. A phase jump of exactly two periods behaves better, but the tri-state PFD keeps one edge pending, and while the loop slews it wins one period back within about 15 reference cycles (at the plan's parameters). The count is two edges off for several cycles and one edge off afterwards.

## Fix

The ring's phase now jumps in four steps of half a period, 3.5 ns apart, so the divider never owes two edges at once. The case counts the divider's edges against the reference edges half a period after each reference edge, where no divider edge is near, and checks that the count really was two edges off before it judges the lock detector. Note that the detector has only those few cycles to see the slip.
