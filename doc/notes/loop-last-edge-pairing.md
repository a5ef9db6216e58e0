# Loop bench: last divider edge paired with the wrong reference edge

## What failed

The first `make loop-ratios` (0c2caee, tt, extracted `cpdac`) gave `check_correction_right = 0` at ratios 10.25 and 17.63, with a mean lag of 2788 and 2233 ps and a lag trend of +1002 and +953 ps a cycle, although C1 rose by 2.1 and 4.0 mV and the lag shrank on every edge but the last. Both runs counted 10 divider periods where the others counted 9.

## Cause

The transistor run stops at 225 ns, on the tenth reference edge after the first, so that edge's crossing is not in the waveform. At both ratios the modulator brought the eleventh divider edge up to two ring periods ahead of it, to about 224.5 ns, inside the run. `measure.phase_errors` pairs each divider edge with the nearest reference edge it has, so this edge went with the edge at 205 ns and read a lag of about 19.5 ns. That one value moved the mean and the trend. At 19.2 the last edge fell after the stop in every run so far, but the modulator can bring it inside at any ratio, so the mean lag of the old two-instant reading was open to the same fault.

## Fix

`transistor_figures` keeps only divider edges that come before the last reference edge plus half a reference period (3dd3bf1), with a test whose last edge comes 1.8 ns before a reference edge beyond the stop. The same waveforms read again gave `check_correction_right = 1` at both ratios, a mean lag of 827 and 297 ps and a trend of −93 and −141 ps a cycle. The rerun at 51595b4 gave the same figures (`doc/loop-ratios.md`).
