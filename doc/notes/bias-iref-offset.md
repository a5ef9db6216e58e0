# bias: pump reference amplifier offset

## What failed

`iref_cp` came out at 11.7 µA at tt where k·VDD/R_ref asked for 12.1 µA. The amplifier left 20 mV between the divider tap `vk` (0.539 V) and the top of R_ref `nref` (0.519 V).

## Cause

The amplifier output `og` has to sit one follower Vgs above `nref`, at 0.94 V. The mirror load MLB (2u/1u at 3 µA) was in strong inversion with a saturation voltage close to its 0.26 V of Vsd, so it was nearly in triode. The two load devices then carried unequal currents, and the low gain could not remove the resulting offset.

## Fix

- The loads were widened to 8u/2u, which moves them toward weak inversion and lowers their saturation voltage.
- The follower MREF was widened to 10u/0.5u, which lowers `og` to about 0.91 V.
- The inputs were lengthened to L = 1 µm for gain.

The offset is now about 6 mV (1 %). The divider was then set for 12.5 µA at tt (RT l = 42.5 µm, RK l = 37.5 µm, k = 0.468).
