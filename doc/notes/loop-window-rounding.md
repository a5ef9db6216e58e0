# Loop bench: measurement window past the end of the run

## What failed

With the runs moved to start at 40 ns, the settling run at ss_hot finished, and then the bench stopped with "window 1.54e-06 to 2.54e-06 s lies outside the run, 0 to 2.54e-06 s" (`signoff sim signoff/runtilesynth.toml loop --corner ss_hot`, schematic). No figure of that corner was printed.

## Cause

The bench added the start, the settling time and the window in floating point (40 ns + 1.5 us + 1 us = 2.5400000000000002e-06 s) and wrote the stop into the deck to six digits. The run ended at 2.54e-06 s, so the window's end lay a rounding step past the last time point. With the old start of 100 ns the sum happened to be exact.

## Fix

Both stops are rounded as the decks write them (`deck_time` in `benches/loop.py`) before the deck is written and before the windows are set, and a test holds a window that ends at such a stop inside the run. We read the figures of that ss_hot run again from its saved waveforms rather than running it again.
