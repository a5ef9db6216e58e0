# Charge comparator: decisions at the crossings

## What failed

The short form of `benches/chargesense_tb.sp` (its first 12 cycles, schematic, `make crossings`) gave:
- At ss, 1.14 V, −40 °C with typical passives the decisions no longer followed the signal. The first five cycles (+1.91, −2.04, +1.32, −1.59, +1.04 mV on `vcp`) all gave `residue` 0 and the next six (−1.31 to +0.92 mV, alternating) all gave 1, so decisions of both signs were mixed over 3.2 mV. `ib_cmp` was 3.5 µA against 4.9 µA at tt. With bcs passives at −40 °C the decisions were mixed over 3.6 mV in the same way, with `ib_cmp` at 4.2 µA.
- At ff, 1.14 V, 125 °C the decisions followed the signal down to 1.16 mV, and −1.19 mV was read as positive, which puts the threshold at −1.2 mV against −0.27 to −0.74 mV at the signed-off corners and the aim of 0.1 mV. At ss, 1.14 V, 125 °C with bcs passives the threshold was +1.3 mV and the decision came 4.7 ns after the strobe, and at ff, 1.26 V with wcs passives it was −1.1 mV at −40 °C and +1.1 mV at 125 °C.

Each cycle's signal in this deck is about 1 mV larger than its nominal step, and the 12 cycles do not go below about 0.9 mV, so the short form brackets the threshold only to about 1 mV.

## Cause

The first part of this note's expectation holds, and the stages that fail to settle are 2 to 4. After the keeper on `vs` went in (49d9618, note Chargesense: a wrong decision at ss_hot's top band) we reran the short form at both crossings (`python3 benches/crossings.py --crossings ss_1v14_m40,ss_bcs_1v14_m40 --blocks chargesense`, schematic). Every one of the 11 decisions now went against its signal, 0.99 to 2.03 mV and 1.22 to 2.16 mV in size, so `threshold_gap_mv` read −3.90 and −4.24 mV. Each cycle's bump runs against its charge in this deck, so the decisions follow the bump.

A run of the same deck that also wrote the stages' nodes (ss_1v14_m40, first two cycles) shows why. The trip point of stages 2 to 6 is 580 mV at the operating point, and that of stage 1 is 559 mV. Seven ns after the zero switches closed again, just before the next `az`, `g2`, `g3` and `g4` still stood 16, 13 and 60 mV away from their outputs, and `o4` moved by 7 mV in the last 1.7 ns. The zero switches MZ2 to MZ4 (NMOS, 0.3 µm, gate at VDD) pass the trip point with about 0.56 V of gate drive, close to their threshold with the body effect at ss and −40 °C, so they conduct only weakly (the devices' operating point was not printed). Stage 1, with its lower trip point and twice the current, settled (`g1` within 0.3 mV of `o1`).

We tried a PMOS in parallel with each of MZ2 to MZ4 (0.3 µm, gate on `hold`), in a copy of the netlist, not built. The decisions at ss_1v14_m40 were unchanged, and at tt every decision read 0, because the PMOS charge moved the stages' zeros. 
## The hot crossings

The deck anchored both filters at mid-window through 1 GΩ only. With the filter's weak holder in, its leakage at 125 °C pulled `vcp` to 0.13 V at ff, 1.14 V (run at 49d9618), outside the control window, and there the short form read −1.22 mV and smaller negative signals as 1 at ff_1v14_125 and ff_wcs_1v26_125 (thresholds −1.35 and −1.34 mV). The same deck without the keeper gave −1.40 mV, so the keeper did not cause it. The deck now starts both filters at mid-window by `.ic`, as the chargesense bench does (70b990e).

| Short form at 70b990e, schematic | ss_1v14_m40 | ff_1v14_125 | ss_bcs_1v14_m40 | ss_bcs_1v14_125 | ff_wcs_1v26_m40 | ff_wcs_1v26_125 |
|---|---|---|---|---|---|---|
| `threshold_gap_mv` (at least −1) | −3.90 | 2.27 | −4.25 | 2.54 | 1.79 | 2.20 |
| Largest signal read against its sign | 2.04 mV | 0 | 2.17 mV | 0 | 0 | 0 |
| `decision_delay_ns` | 1.57 | 1.43 | 1.46 | 2.02 | 0.94 | 1.34 |
| CPU | 406 s | 346 s | 396 s | 278 s | 263 s | 320 s |

At the four crossings other than ss at −40 °C every decision followed its sign, so the threshold lies within the gap around zero there, whose edges are the smallest signals of about ±1 mV that this deck gives.

## Status

Not mended. A comparator that follows the bump rather than the charge at slow and cold corners leaves the sign-LMS without an error sign there, and an offset of 1.2 mV referred to C2 biases the trim. The next step is zero switches that conduct at the stages' trip point at ss and −40 °C without moving their zeros, for example with a lower trip point or a boosted gate. Both stand as pending.
