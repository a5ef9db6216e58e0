# Logic bench: reference and divider edges lost by the harness

The first cocotb runs locked and then, after about 250 reference cycles, `vctrl` fell to 0.28 V with the PFD held in DN. Later, a slip planned from the test coroutine failed with a divider edge that the model had taken but the harness had not driven.

## Cause

The harness wakes 1 ps after each reference edge to give the PFD its edge and to read the logic's outputs. When a divider edge fell exactly on a reference edge, the next wake-up was computed from that time as the following period, so one reference edge never reached the PFD and the loop pumped down for a whole period.

A ring change or slip set from the test coroutine took effect at the model's last time, which lies before the present. The analog process had already planned its next wake-up with the old ring, so the model could take a divider edge inside a plain advance, where no pin is driven.

## Fix

The next reference wake-up is now the first one strictly after the present. Slips and ring changes are scheduled at least one reference period ahead, so the analog process sees them when it next plans. An advance that crosses a divider edge without driving it now fails the case instead of passing silently.
