# Loop bench: residue read too early

The first transistor run at tt with the comparator in the core (`build/loop_iso/tt`, schematic) printed a residue of 0 for the sample cycle at divider edge 3, although that comparison started 1.56 ns late and put net positive charge on C2.

## Cause

The bench read `residue` half a ring period after the strobe's rising edge. In that run the comparator's output rose 1.15 ns after the strobe, which is after the strobe had ended.

## Fix

The bench reads `residue` 20 ps before the divider edge after the sample comparison, which is where the logic takes it. The output has most of a reference period to settle there. How fast the comparator resolves is a figure of its own bench.
