# Loop filter precharge settling

## What failed

With the upper tap selected, `vctrl` took 298 ns from zero to come within 5 mV of its final value (schematic, `benches/loopfilter_tb.sp`, tt). The limit is 300 ns, so the slow corner would have failed.

## Cause

The divider was a string of about 2.4 kOhm. At the upper tap its Thevenin resistance is about 0.76 kOhm, and the n1 pass gate adds about 0.3 kOhm, so the time constant on C1 (53 pF) was about 56 ns.

## Fix

Every string resistor now has twice as many unit segments in parallel (string about 1.2 kOhm), and the switches that carry the string current are twice as wide. The divider draws about 1 mW while `pre` is high and nothing while it is low. We did not widen the pass gates because their leakage holds `vctrl` in standby.

## Hold of the sequencer

With the ladder and the iso switches the precharge settled to 2.5 mV in 366 ns at ss_hot and 382 ns at ss, 1.14 V, −40 °C, against a hold of 17 reference cycles (340 ns). PRECHARGE_CYCLES is now 24, a hold of 25 cycles (500 ns), 31 % over the slowest settling. Bench `filter` reads the constant from the RTL and gives 36.8 % at ss_hot, 86.9 % at tt and 158 % at ff_cold, and 30.8 % at ss, 1.14 V, −40 °C by hand (schematic, `signoff sim` at 84898c8 and `python3 benches/filter.py` by hand for the crossing).

The short form of `benches/loopfilter_tb.sp` at three crossings (`python3 benches/crossings.py --blocks loopfilter --crossings ss_1v14_m40,ss_bcs_1v14_m40,ff_wcs_1v26_125`, schematic, at bf68588) settled from 0 V to tap 255 in 382.2 ns at ss, 1.14 V, −40 °C and 329.2 ns with bcs passives, and met the crossings' limit of 416.7 ns, the hold less 20 %, at all three. Both still miss the plan's 300 ns.

## Where the time goes

The settling is one exponential on C1 from start to end. The last decade before the 2.5 mV band has a time constant of 64 ns at ss_hot from 0 V to tap 255 and 47 ns at tt, so the precharge needs about 5.7 time constants. At ss_hot C1 is 58 pF (wcs), so the source behind it is about 1.1 kOhm. We split it with a 1 uA push into `n1` at the operating point of tap 255 (pre high, schematic):

| Part of the source at tap 255 | ss_hot | tt |
|---|---|---|
| Ladder at `node7` (R-2R with RP and RQ, drivers) | 479 Ohm | 429 Ohm |
| `node7` to `passp` (MPB with MNB) | 159 Ohm | |
| MP6, `passp` to `n1` | 311 Ohm | |
| All pass devices, `node7` to `n1` | 470 Ohm | 331 Ohm |
| MCB, the C1 plate switch | 108 Ohm | 79 Ohm |

At the upper taps the NMOS half of each pass gate has only 0.3 to 0.4 V of gate drive and carries almost nothing, so the PMOS chain (MPB, then MP6) finishes the precharge alone. The pass devices were 45 % of the source, the ladder the rest. `vcp` follows `n1` within 2 ns through MP7 and R1, and `vctrl` follows `vcp` about 12 ns later through R3 and C3. The ladder's resistance is set by its current. A divider that gives the window's middle with 0.43 kOhm of source must draw at least about 0.6 to 0.7 mA, which the ladder does, so a lower ladder resistance costs current in proportion.

## Wider pass devices

The pass devices' leakage into `n1` now matters less than it did, because the weak holder, not the ladder, holds the filter in standby and moves the held tap by only the leakage times its 42 to 63 kOhm. The series switches between `node7` and `passn` or `passp` (MNA, MPA, MNB, MPB) leak into nodes that are pulled to a rail while `pre` is low, so they cost only gate area. We tried four sets of widths with the ladder unchanged (one deck of the precharge transient of bench `filter`, schematic, settling of `vctrl` to 2.5 mV from 0 V to tap 255 and from vdd to tap 0):

| Attempt | MP6 | MPB | MN6 | MNA, MPA, MNB | ss_hot | ss, 1.14 V, −40 °C | tt |
|---|---|---|---|---|---|---|---|
| Before | 20 um | 40 um | 30 um | 20 um | 365.5, 302.5 ns | 382 ns up | 267.5, 228.0 ns |
| 2 | 40 um | 80 um | 30 um | 20 um | 307.5, 289.8 ns | | |
| 3 | 40 um | 80 um | 60 um | 40 um | 295.1, 259.0 ns | 290.0, 237.5 ns | |
| 4, built | 60 um | 120 um | 60 um | 40 um | 276.3, 254.7 ns | 263.8, 232.3 ns | 211.6, 197.7 ns |
| 5 | 40 um | 120 um | 60 um | 40 um | 288.1, 258.3 ns | | 219.0, 200.1 ns |

Attempt 2 still missed. Attempt 3 met 300 ns by less than 2 % at ss_hot, too little for layout parasitics. We built attempt 4. With it the source at tap 255 and ss_hot is 479 Ohm of ladder and 159 Ohm of pass devices, and the last decade's time constant is 45 ns. Attempt 5 keeps MP6 at 40 um for less junction on `n1` but settles 12 ns later. The ladder and its current are unchanged (0.81 mA at tap 255 and ss_hot, 0.95 mA at tt). The `pre` inverters still switch the wider gates within about 1.3 ns at ss_hot.

Bench `filter` with attempt 4 and RP and RQ as redrawn for matching (note Loop filter holder: mismatch against the strong ladder), schematic, `signoff sim` at 3569763 for the three corners and by hand with `--temp`, `--vdd` and `--passives` for the crossings:

| Figure | tt | ss_hot | ff_cold | ff, 1.26 V, 125 °C, wcs | ss, 1.14 V, −40 °C |
|---|---|---|---|---|---|
| Settling from 0 V to tap 255 | 211.6 ns | 277.0 ns | 161.4 ns | 234.4 ns | 263.8 ns |
| Settling from vdd to tap 0 | 197.8 ns | 255.4 ns | 154.1 ns | 228.5 ns | 232.1 ns |
| Hold margin (`precharge_margin`) | 136.2 % | 80.5 % | 209.8 % | 113.3 % | 89.6 % |
| Held less strong tap, worst code | +0.21 mV | +1.16 mV | −0.52 mV | +0.92 mV | +0.77 mV |
| `standby_tap_error` | 0.013 % | 0.073 % | 0.033 % | 0.058 % | 0.048 % |

Before RP and RQ were redrawn, attempt 4 alone moved the held tap by +0.10 mV at ss_hot and at ff, 1.26 V, 125 °C, which is the larger MP6 junction leaking into `n1` through the holder. The short form of `benches/loopfilter_tb.sp` through `python3 benches/crossings.py --blocks loopfilter` (schematic, attempt 4 with RP and RQ in the four-stage form that was later dropped, same resistance) settled in 263.9 and 232.3 ns at ss, 1.14 V, −40 °C and in 222.2 and 194.0 ns with bcs passives, with the ladder monotonic at both. At ff, 1.26 V, 125 °C, wcs it settled in 233.5 and 227.7 ns, but its ladder sweep counted 11 falling steps with that form. With the built form the crossing run at ff, 1.26 V, 125 °C, wcs (at 5b6bce2, 523 CPU s) settled in 234.4 and 228.5 ns and found the ladder monotonic (steps 1.80 to 3.61 mV). The two crossings at −40 °C were not repeated with it.

## Charge at the fall of `pre`

The wider pass devices put more of their channel charge on C1 when `pre` falls. With `pfd_en` high (holder off) `n1` moved 100 ns after the fall by:

| Design | tt, tap 255 and tap 0 | ss_hot | ff_cold |
|---|---|---|---|
| Before | +0.09, −0.33 mV | | |
| Attempt 4 | +0.77, +0.05 mV | +0.56, −0.17 mV | +1.11, +0.45 mV |
| Attempt 5 | +0.43, −0.16 mV | +0.29, −0.35 mV | |

At the upper taps MN6 is nearly off, so MP6's charge is not balanced. 1.1 mV is less than a tap step and 0.07 % in frequency, and the loop removes it after it closes. In standby the holder takes `n1` back to its tap.

## Status

At every corner and crossing run, the precharge now settles within the plan's 300 ns from either rail. The worst is 277.0 ns at ss_hot, 8 % inside.
