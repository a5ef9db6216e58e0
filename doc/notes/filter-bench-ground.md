# Filter bench: supply return without a ground

## What failed

The first run of `benches/filter.py` at tt spent more than ten minutes in its operating points. ngspice reported a singular matrix, gmin and source stepping failed at every point, and each point fell back to a transient operating point.

## Cause

The decks used `vss` for the return of every source and cell, as the core's netlists do, but did not tie `vss` to node 0, so the whole circuit floated.

## Fix

Each deck starts with `vss vss 0 0`, as the loop bench's decks do. The bench then took 42 CPU seconds at each of tt, ss_hot and ff_cold.
