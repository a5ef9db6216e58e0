# Loop bench: pump current read with the wrong sign

The first run of the loop bench set the pump code to 1, the lowest code, where about 11 was expected.

## Cause

The bench reads the pump current as the current of a voltage source that holds `vcp`. ngspice gives that current from the source's + node through the source, so current pushed into `vcp` by the UP source reads positive. The bench negated it, which made both currents negative, and the code calculation clipped at its lower end.

## Fix

The signs follow ngspice's convention now, and the bench fails when the UP current does not flow into `vcp` or the DN current does not flow out of it.
