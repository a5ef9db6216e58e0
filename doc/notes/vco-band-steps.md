# VCO band bank: steps too large at the fast end

## What failed

We first put the binary capacitors on one ring node (n3) and let band5 halve the starving current instead of switching a capacitor. Two things went wrong.

- The period grew sublinearly with the capacitance on a single node, so the first unit gave a 4.6 to 4.8 % step at the fastest band while the whole 5-bit bank only gave a ratio of 1.9.
- The ring was starved only lightly at the top bands, so halving its current moved the frequency by a factor of 1.2 to 1.5 and not 2. Band 31 landed well above band 32.

## Cause

With uniform steps in capacitance a binary bank covers at most 1 + 63 s, where s is the step at the fastest band. Any sublinearity in the period makes that worse, and 390 to 1250 MHz with s at or below 3.5 % leaves no room for it. A current bit only scales the frequency in proportion when the ring is well starved, which conflicts with light starving at the top of the range.

## Fix

- Band5 became the top capacitor bit again, so the bank is plain 6-bit binary.
- Bits 2 to 5 are split equally over n1, n2 and n3. Measured per unit, the period then rises linearly with the code.
- The ring was scaled up (inverters 8u/16u at minimum length, starving m=15) until one unit of minimum-size cmim is about 3 % of the period at the fastest band.
- The PMOS band switches are 0.3 µm wide a unit to keep their off-state junction load small.

The price is 28 bank devices instead of 12, which brings the cell to 43 MOS devices, 14 capacitors, one resistor and nine wire loads.
