# make loop on a fresh clone

## What failed

On a clone without `build/loop`, `make loop` would have stopped after the loop bench with an error from `tee`, and the lock plot would not have been drawn. We found it by reading the Makefile and checked the pipeline's behaviour in a small Makefile of the same form. The loop bench itself was not run for this.

## Cause

The recipe pipes the bench into `tee build/loop/tt.figures`. Both start together, and `tee` opens its file before the bench has made its run folder, so the open fails. `tee` still copies the output to the terminal and then exits with status 1, which is the pipeline's status, so make stops. A folder left by an earlier run hid this. The same pipeline also hid a failing bench, because only `tee`'s status counted.

## Fix

`make loop` and `make loop-nodac` make `build/loop` first and run the pipeline with `pipefail`, so the bench's own failure stops make too. `make power` does the same.
