# Ring reference still settling in the transistor run

## What failed

At ss_hot the transistor run of the loop bench gave `check_correction_right = 0`: `vctrl` ended 0.6 mV below its preset although the divider's first edge came 0.98 ns late (`python3 benches/loop.py --corner ss_hot`, schematic). The divider edges came back to within ±0.4 ns of the reference in the run, so the loop did correct its phase. The model comparison of the same run gave 35.7 % at ss_hot and 28.5 % at ff_cold (`step_error_check_pct`), against 13.3 % at tt. The `.ci/run` that followed gave 35.8, 28.5 and 13.4 %.

## Cause

The ring's frequency at a fixed `vctrl` still rises when the loop is released. Over 20 to 100 ns of the transistor run, with `vctrl` held at its preset by the filter's initial condition, the ring went from 960.1 to 961.7 MHz at ss_hot, from 960.2 to 960.8 MHz at tt and from 960.6 to 961.0 MHz at ff_cold (10 ns averages of `xcore.vco_out`), and it kept rising after the loop closed at 100 ns. The ring's current reference and the bias it shares with the pump have not settled 100 ns after `en`. The ring measurement of the bench reads the ring after 25 ns, so the fit behind the preset and behind the model's ring is about 0.3 % slow against the ring in the run by its end at ss_hot. The transistor loop then pulls `vctrl` down to hold the reference phase, which the model does not do, and at the end of ten cycles `vctrl` sits below its start.

## Fix

Not made yet. The reference of the ring must settle to 0.05 % within the time the sequencer allows after `en` (the search waits a few reference cycles per band step), so the amplifier of the rppd reference and the bias start-up need a faster settling. Until then `lock_correction` at ss_hot and `step_agreement` at ss_hot and ff_cold stand on the pending list with these figures.
