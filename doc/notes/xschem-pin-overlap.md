# xschem: added devices joined other nets

## What failed

After six footers were added to `chargesense.sch` in a new row, the netlist gave MF1 to MF6 the nets of the latch and output devices (`XMF1 sl ck mb vdd`, `XMF2 vdd sl residue vdd`), and xschem exited with error 10.

## Cause

The new row sat at y = 2340, where the schematic already has devices. xschem joins pins and labels that land on the same point, whatever their names.

## Fix

The footers sit at y = 3400, below every other device of the sheet. After any edit to a schematic we now read the netlist's new lines before running a bench.
