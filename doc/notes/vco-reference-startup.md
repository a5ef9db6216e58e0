# Ring reference: dead amplifier at the operating point

## What failed

At ss, 1.14 V, −40 °C the `vco` bench's first deck found no operating point by Newton's method, gmin stepping or source stepping, and ngspice's default transient operating point (100 ns steps) failed too. With a transient operating point of 10 ps steps the deck ran, but the ring crawled at 35 MHz in band 0 and at 150 to 770 MHz across the bands.

## Cause

The beta multiplier of `bias` settled at its zero-current state in the transient operating point, because its start-up pull-up (a 0.15 µm by 40 µm device) needs far longer than 20 ns to lift the start-up node. `ib_vco` was then near zero, the ring's amplifier had no tail current, MF stayed off and the fixed part of the ring current was gone. Only the tuning follower drove the ring.

## Fix

- The amplifier's tail got a resistor from the supply (RTA, rhigh 0.5 µm by 32 µm, about 2 µA at ss −40 °C) beside the `ib_vco` mirror, so the reference works whatever state the beta multiplier is in. The amplifier has no zero-current state of its own: with MF off, nref sits at ground and MB pulls the gate of MF up.
- The bench decks set `optran 1 1 1 10p 20n 0`, so the transient operating point takes 10 ps steps over 20 ns after the other methods fail.

Note that the beta multiplier's own zero state is a matter for `bias`. Any deck that reaches its operating point by the transient method can find the pump reference and `ib_amp` dead as well.
