# Loop: iso edges step vctrl

In the settling run at tt with the sample cycles (`build/loop_iso/tt2`, schematic, ring and divider behavioural), `vctrl` steps by -4.6 to -4.7 mV at every rise of `iso` and by +2.2 to +2.3 mV at every fall. All four sample cycles of the run show the same steps, so the net -2.4 mV is left for the loop to restore after each one. Over the last microsecond the `vctrl` ripple is 12.7 mV peak to peak and the ring's time error wanders by 5.0 ps RMS, against 4.0 mV and 2.4 ps in an earlier run of the same bench at tt without iso (`build/loop/tt`).

## Cause

We read the steps 0.3 ns either side of each `iso` edge. They come with the edges of the filter's iso switches, not with a pump or DAC pulse, so we take them to be the switches' channel charge and gate coupling into C3. The switch between R3 and `vctrl` has a half-size dummy on `vctrl`. At 359 MHz/V a 4.7 mV step moves the ring by about 1.7 MHz until the loop restores it.

## Open

The loop figures still hold at tt (32 ppm, no count error, correction of the right sign, 4.9 % step agreement). The injection belongs to the filter cell and is not in the model. It must be brought well below a millivolt, or modelled, before the jitter and spur figures can be trusted with the trim running.

## Fix

With R3's switch moved to the `vcp` end and C1 switched at its plate, the step on `vctrl` at the rise of `iso` is -0.19 to -1.49 mV over the corners and taps, and the net over a cycle is within 0.05 mV (note on the filter's iso switches, schematic). In the settling run of the `.ci/run` at 6cc9d32 the `vctrl` ripple at tt is 4.2 mV. The ff_cold step stays over 1 mV and the model still leaves it out, which stands in `signoff/pending` (loop_iso_vctrl_steps).
