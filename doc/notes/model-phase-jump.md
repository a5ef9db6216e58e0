# Model: a phase jump undone by the next event

The slip cases move the ring's phase by two reference periods, in four jumps 3.5 ns apart. The first version of the loop model counted no extra divider edge and the logic saw no slip.

## Cause

After every event the model set the phase to the event's target (the divider threshold or the end of the DAC pulse), to keep the Newton step's small error from building up. A jump past a target made that event due at once, and setting the phase to the target then took the jump back. The next threshold was also taken from the phase instead of from the last threshold, so even a kept jump would not have been counted by the divider.

## Fix

The phase is set to the target only when time has passed on the way to it. The next threshold and the end of the DAC pulse count from the threshold of the edge, as the divider and its pulse counter count ring cycles. A jump of two reference periods now gives two extra divider edges, and the lock detector sees them.
