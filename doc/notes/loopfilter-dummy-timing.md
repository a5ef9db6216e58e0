# Loop filter: dummies that turned on too early

## What failed

After we moved R3's switch to the `vcp` end, the step run of the filter (`build/loopfilter_iso/steps`, tt, schematic, taps 0, 128 and 255) still stepped `vctrl` by −2.9, −1.9 and −0.8 mV at the rise of `iso`. Moving the half-size dummies from `vcp` to the R3 side of the switch (`r3a`) did not help (−3.3, −1.3 and −0.8 mV). The dummy on the C1 plate switch, gated like the switch's other half, left −0.4 mV of drift on `vcp` between the end of `az` and the strobe.

## Cause

The dummies took `isoi` and `isob`, the same drives as the switches. `isoi` comes through a pass gate and leads `isob` by some 50 ps, so each NMOS dummy turned on while its switch was still closing. Its channel charge then came through the switch from the low-impedance side instead of from the floating node it was meant to correct. `r3a` floats while `iso` is high, so whatever the switch leaves there goes through R3 into C3.

## Fix

The dummies now take their gates one inverter later (`isod` from `isob`, `isodb` from `isoi`), so they turn on only after the switches are off. With the R3 dummies on `r3a` the rise steps `vctrl` by −0.26, −0.92 and −0.31 mV at tt.

The C1 plate dummy then took back too much. At 4 um `vcp` drifted by +1.0 mV between the end of `az` and the strobe, at 2 um by −0.15 to −0.21 mV and at 2.6 um by +0.15 to +0.21 mV. We drew 2.3 um, which leaves within 0.07 mV at every corner and tap. The split of the switch's charge between `cb` and vss is far from even, so the dummy is sized by this run and not as half the switch.
