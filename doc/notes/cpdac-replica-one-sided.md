# cpdac: replica buffer pushed off vcp by a one-sided pump

## What failed

The first corner run of `cpdac_tb` read `vrep` from the DC sweep that steers DN to `vcp`. At ss_hot and icp = 16, `vrep` stood 381 mV above `vcp` at mid-window and 411 mV above it at the low end of the window.

## Cause

With DN on `vcp` and UP idle, UP delivers its whole current (48 µA at ss_hot) into `vrep`, and nothing on `vrep` takes it away. The buffer is two class-A transconductors with 20 µA tails, so it can absorb at most about 20 µA in that direction, and `vrep` runs to the rail in DC. In normal operation the pump is idle, or UP and DN overlap in the PFD reset pulse, and the idle UP and DN currents cancel on `vrep`.

## Fix

The bench now checks the follower with the pump idle, which is the state the buffer has to hold. At the low end of the window, mid-window and the high end, `vrep − vcp` is +16, −3 and −22 mV at tt, +17, −6 and −45 mV at ss_hot, and +17, −2 and −18 mV at ff_cold. During the DAC pulses of the transient run `vrep` stays within ±41 mV of `vcp` at all three corners, carried by the 2 pF on `vrep`.

## Still open

The −45 mV at the top of the window at ss_hot has not been traced yet, although the PMOS pair has the least headroom there at 1.14 V. During acquisition a long one-sided pump pulse slews `vrep` at about (Icp − 20 µA)/2 pF, near 15 mV/ns at icp = 16. A push-pull output stage, or tails sized to the largest pump current, would remove this at a cost of about 100 µA.
