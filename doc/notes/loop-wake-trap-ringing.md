# Loop bench: the wake run's comparator current rang under trap

## What failed

The first wake runs of the loop bench stopped with "comparator still moves by 25.5 % over the last 50 ns" at tt and ss_hot, although the current had settled.

## Cause

The comparator's bias current is read through a 0 V source between the bias's ib_cmp output and the comparator's NMOS diode. Under `method=trap` that current alternated between 4.17 and 5.62 µA from one time step to the next (tt, 370 ns), the trapezoidal rule's ringing on a source that drives a capacitive node.

## Fix

The wake deck runs with `method=gear`. It holds no ring, so the tool notes' rule of trap for the ring's frequency does not bear on it. The same run then gave 4.90 µA, settled within 1 % 41.9 ns after `en`.
