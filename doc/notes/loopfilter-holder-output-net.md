# Loop filter holder: output on a net of its own

## What failed

The first netlist of the weak holder held `vctrl` at 0.599 V for code 1, against 0.376 V from the strong ladder (tt, schematic, a two-op deck by hand). The same holder as a separate subcircuit had followed the strong ladder within 1 mV.

## Cause

The holder's offset resistors and its switch to `n1` were drawn on a net called `hout`, while the R-2R chain ended on `hnode7`. The two were never joined, so `n1` saw only the offset divider at VDD/2.

## Fix

The offset resistors and the switch now sit on `hnode7`, the top node of the chain, as RP and RQ do on `node7` in the strong ladder. Code 1 then holds 0.3762 V against 0.3760 V, and code 255 0.8222 V against 0.8220 V.
