# Model bench: a figure split by an ngspice warning

## What failed

In the `.ci/run` at 6cc9d32 the planted DAC sign fault was not caught. Under the fault the model bench stopped at tt with "the log gives no tap160", so the jitter row it should have failed gave no value at all. The same bench at the same corner had passed in the main run of that CI.

## Cause

The ladder deck prints `tap160 = 6.556e-01` after an `op`. The `op` of the next tap met a singular matrix and ngspice wrote its warning to stderr, which is unbuffered, while the printed line still sat half in the stdout buffer. Both streams went to one log file, so the log read `tap160 =Warning: singular matrix: ...` with the value four lines further down, and the parser found no figure. Whether it happens depends on where stdout's buffer fills, so the same deck passes in one run and fails in the next.

## Fix

The block decks of the model bench and every deck of the loop bench (which the vco and cpdac benches use too) now write ngspice's stdout and stderr to files of their own (`NAME.log` and `NAME.err`). The error scan reads both, and figures are read from stdout, where no other stream can cut a line (3a9ab22).
