# model: ring impulse sensitivity read from a drifting period

## What failed

The first kick transient at one band gave a mean impulse sensitivity of 3.4e13 rad/C against an RMS of 4.1e13 rad/C. A ring's sensitivity changes sign between the rising and the falling edge of a node, so its mean should be a small part of its RMS. The magnitude was also about ten times what the node's capacitance allows.

## Cause

The ring's period still drifts for about a hundred periods after `en` (1489.6 ps falling to 1487.1 ps at tt), because the starving lines settle slowly. We fitted the period once, over the edges before the first kick, where the ring was still starting, and measured every kick's phase step against that line. The drift then appeared as a step of the same sign at every kick.

## Fix

Each kick is now read from its own neighbourhood: one line of a common slope is fitted to the settled edges before the kick and to those from three periods after it, with a separate offset on each side, and the step between the offsets is the kick's phase shift. The kicks are 8 periods apart so that each side has enough edges, and the first comes 24 periods after the start.

## Kicks bunched in one part of the cycle

A second run, against a ring table measured on an earlier netlist, placed its 24 kicks between 0.28 and 0.73 of the cycle only, because the kicks were stepped by a fixed fraction of a period that the ring no longer had. The kicks now fall a golden fraction of a period apart beyond whole periods, each kick's phase is read from the edge before it, and the means over the cycle are trapezoidal in that phase. Where the phases still leave a gap above 0.2 of a cycle, the bench runs the transient again, timed from the period it measured.
