# Cosimulation: time reversal in the Icarus shim

ngspice printed "Error: time reversal (t1->t2) in Icarus Shim VPI" a few times in every ref period of the transistor loop, each time some 150 ps after a `div` edge.

## Cause

The logic is scheduled to change its outputs 150 ps after each `div` edge. When ngspice then rejects a time step, it asks the Icarus shim for a time earlier than the one Icarus has already reached, which Icarus cannot do. The event already scheduled stays where it is.

## Fix

None is possible in the shim. The loop bench checks instead that no input edge of the logic (`div`, or the release of reset) lies inside an interval that was given back, and fails if one does. It prints the number of reversals with its other figures.
