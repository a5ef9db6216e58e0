# Loop bench: model and transistor run started one ratio apart

## What failed

Once the ring held its frequency after `en` (see the note on the ring's frequency drift), the transistor run at ss_hot gave `check_correction_right = 1`, but the model still missed it by 33.7 % (`step_error_check_pct`, against 20 %). The first reference cycle agreed within 1 mV of `vctrl`. From the second cycle on, the model's `vctrl` rose by about twice the transistors' step at each edge. The run was `signoff sim signoff/runtilesynth.toml loop --corner ss_hot` on the schematic, and we read its figures again from the saved waveforms.

## Cause

We set the phase errors of the ten divider edges against the model's. The ring in the transistor run held 960.07 MHz before the loop was released, as the ring measurement gave, so the ring was not the cause. The divider counted 19, 19, 20, 18, 20, 19, 19, 20, 18 ring periods. The model counted 19, 20, 18, 20, 19, 19, 20, 18, 20, which is the same sequence one period earlier. The cosimulation wrapper of the logic arms on the divider's first edge and holds the logic in reset for that edge, so the logic issues its first ratio one edge later than the model, which clocks its modulators from the first edge.

The transistor divider's first edge also comes about 250 ps later after its ring edge than the later edges do, so the first phase error (1016 ps) overstates the ring's lag by that much. Taking this into the model's start changed the figure by less than 0.4 points, so we left it out.

## Fix

The model's run takes `reset_edges`, the divider edges that the logic takes in reset, and the loop bench gives 1 for both of its runs, as its logic does. With the same waveforms the check run's figure fell from 33.7 % to 13.2 % at ss_hot and the settling run's from 1.76 % to 1.41 %.
