# Chargesense: 4 um footers moved the threshold at tt

## What failed

With the standby footers MF1 to MF6 at 4 µm, the chargesense bench at tt read the top band's second sample (+2.65 mV) as 0, and the next sample gave no decision, so the bench stopped without its margins (`python3 benches/chargesense.py --corner tt`, schematic). Before the footers the same bench at tt decided all eight samples right.

## Cause

Not traced inside the cell. The footers add a few hundred ohms and a junction under each stage's input device, and the comparator's threshold at the top band already lay near +2.4 mV (note Chargesense: a wrong decision at ss_hot's top band), so a small move was enough.

## Fix

The footers are 16 µm wide. A copy of the tree with 16 µm footers, and the tree without footers, both decided all eight samples at tt right, with the same decision times within 0.01 ns (by hand, schematic).
