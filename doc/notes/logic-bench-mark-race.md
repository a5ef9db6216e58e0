# Logic bench: stale sample mark at a coinciding reference read

The model's new check, which refuses a sample comparison whose iso would start before the last residue was read, stopped the logic bench's fractional_hold and every trim case. The logic never marked two comparisons in a row. The harness did.

## Cause

The harness reads the logic's outputs 1 ps after each reference edge and hands them to the model, so that the divider's first period after a release takes the ratio that stands then. In lock a divider edge can fall in that same picosecond. The harness then drove `div` high and read `sample` in the same step, before the logic had taken the edge, so the model got the mark of the comparison just made as the mark of the next one. In the run that showed it the divider edge and the read both fell at 133,840.001 ns. The earlier model kept `iso` on for a second cycle there without complaint.

## Fix

A reference read that follows a divider edge driven in the same step leaves the logic's outputs alone, and the mark read after the edge gives the right mark (`tb/cocotb/harness.py`). fractional_hold passed again at once.
