# VCO restart after en rises

## What failed

In the first cut en pulled the one PMOS diode line to vdd, and that line also drove three wide starving PMOS devices (over 1 pF of gate). After en rose, the 40 µA from the V-to-I took about 17 ns to pull the line back down before the ring started.

## Cause

The line that stopped the ring was the same line that the V-to-I had to recharge, and it was driven by the V-to-I current alone.

## Fix

- The V-to-I now ends in its own diode (vbp0), which stays biased while en is low.
- vbp0 feeds the starving lines through two mirrors at 80 µA (MP2 into MND for vbn, MN3 into MPD2 for vbp), and only vbn and vbp are pulled off by en.
- n1 is held low while stopped, so the ring always starts from the same state.

The second rising edge of vco_out now comes 7.2 ns after en rises through a kit buffer (band 49, tt). That is still longer than we want, and the 2.4 pF of starving gate on vbp is the next thing to trim.
