# Charge comparator: decisions at the crossings

## What failed

The short form of `benches/chargesense_tb.sp` (its first 12 cycles, schematic, `make crossings`) gave:
- At ss, 1.14 V, −40 °C with typical passives the decisions no longer followed the signal. The first five cycles (+1.91, −2.04, +1.32, −1.59, +1.04 mV on `vcp`) all gave `residue` 0 and the next six (−1.31 to +0.92 mV, alternating) all gave 1, so decisions of both signs were mixed over 3.2 mV. `ib_cmp` was 3.5 µA against 4.9 µA at tt. With bcs passives at −40 °C the decisions were mixed over 3.6 mV in the same way, with `ib_cmp` at 4.2 µA.
- At ff, 1.14 V, 125 °C the decisions followed the signal down to 1.16 mV, and −1.19 mV was read as positive, which puts the threshold at −1.2 mV against −0.27 to −0.74 mV at the signed-off corners and the aim of 0.1 mV. At ss, 1.14 V, 125 °C with bcs passives the threshold was +1.3 mV and the decision came 4.7 ns after the strobe, and at ff, 1.26 V with wcs passives it was −1.1 mV at −40 °C and +1.1 mV at 125 °C.

Each cycle's signal in this deck is about 1 mV larger than its nominal step, and the 12 cycles do not go below about 0.9 mV, so the short form brackets the threshold only to about 1 mV.

## Cause

Not traced. Both failing cases have slow devices at −40 °C, while ff at −40 °C decides cleanly on less current (2.7 µA, threshold −1.1 mV). We expect that the slow inverter stages do not settle within the two ring periods of `az`, so each decision follows what the stages kept from the cycle before. The thresholds of 1.1 to 1.3 mV at the other crossings have not been looked at.

## Status

Not mended. A comparator that decides at random at slow and cold corners leaves the sign-LMS without an error sign there, and an offset of 1.2 mV referred to C2 biases the trim. The next step is the full deck at these two crossings, then the settling of the stages against `ib_cmp`. Both stand as pending.
