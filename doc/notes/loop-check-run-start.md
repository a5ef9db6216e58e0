# Loop: the transistor run started the core from en, unlike a locked loop

## What failed

Since the starving chain's current went up, `step_agreement` read 43.08 % at ff_cold against 20 % in the `.ci/run` at f2b3829. By hand (`signoff sim` of bench `loop` at ff_cold, extracted `cpdac`, schematic others) the settling run agreed within 2.64 % and the transistor run missed by 45.5 %.

## Cause

The transistor run raised `en` at 1 ns and met its first reference edge at 25 ns. On the rise M1, now 120 µm wide, takes its gate charge from `vctrl`, and CKV's step on `en` gives back less than that. At the first reference edge `vctrl` stood 4.1 mV below its preset at ff_cold, and the charge then spread through R3 into C2 and C1, so the run's `vctrl` stayed 2 to 4 mV below the model's for about 100 ns, out of an excursion of about 7 mV. The ring's frequency also takes 29 to 46 ns from `en` to come within 0.02 %. In lock the core has been awake since the wake state's 400 ns, so neither belongs to the run, and the model, started in lock, holds neither.

## Fix

The transistor run holds `en` high at its operating point and starts the ring from `n1` held low there (`.ic`), as the pump has long been biased in that run. By hand at ff_cold with the same presets the transistor run then agrees within 6.74 %, with its first phase error at 1.51 ns, no count error and the correction right. The settling run's stand-in for the ring's input on `vctrl` was a fixed 50 fF; it is now the capacitance that the ring's input adds to C3 at the corner (223 fF at ff_cold), so that it carries the same C3 as the model.

The wake itself is judged by the loop bench's wake run and the vco bench's wake runs.
