# Loop filter holder: mismatch against the strong ladder

## What failed

The weak holder keeps in standby the voltage that its own copy of the ladder gives for the stored code, while the tap search found that code on the strong ladder. Any random difference between the two ladders therefore moves the frequency in standby. We ran bench `filter` with the kit's mismatch libraries (`mos`, `res`, `cap` and `hbt` `_mismatch`, fixed seeds 1 to 10, `python3 benches/filter.py --corner tt --seed N`, schematic). Each sample reads both ladders of one filter at the bench's 19 codes, with `pre` high and then low. With RP and RQ drawn as single units, the held tap differed from the strong one by 2.6 to 2.9 mV rms at every code at tt, and the worst code of a sample reached 5.7 mV, against the 2.4 mV (0.15 %) of `standby_tap_error`. Four of the ten samples missed it.

## Cause

The strong ladder's offset resistors RP and RQ were one rppd unit each (1 x 4.95 um). The offset node weighs each of them by 0.31, so their mismatch moves every tap by the same amount, about 2.6 mV rms. The holder's copies of them are a hundred times larger in area and matched far better.

## Fix

RP and RQ are now each one rppd of 1 x 20.62 um with m = 4, 82 um2 a side and the same 1.34 kOhm. The kit's model gives the four units of such an instance one mismatch draw, so the simulation treats them as one device of that area and takes no credit for the averaging of four units.

We tried three forms (ten samples at each corner, the static deck of bench `filter`, by hand, schematic):

| Form of RP and RQ | Spread at a code, tt | ss_hot | ff_cold | Samples above 2.4 mV | Ladder sweep at ff, 1.26 V, 125 °C, wcs |
|---|---|---|---|---|---|
| One unit of 1 x 4.95 um (before) | 2.6 to 2.9 mV | | | 4 of 10 at tt | monotonic |
| Four series stages of four such units, m = 4 each | 0.56 to 0.93 mV | 0.68 to 1.03 mV | 0.71 to 1.11 mV | 3 of 30 | 11 falling steps |
| Four instances of 1 x 20.62 um in parallel | 0.53 to 0.90 mV | 0.50 to 0.89 mV | 0.56 to 0.93 mV | 1 of 30 | 3 falling steps |
| One instance of 1 x 20.62 um, m = 4 (built) | 0.97 to 1.22 mV | 0.93 to 1.17 mV | 1.01 to 1.27 mV | 3 of 30 | monotonic |

The two forms that matched best broke the ladder sweep of `benches/loopfilter_tb.sp` at ff, 1.26 V, 125 °C. Their extra devices on `node7` made many of its 256 operating points fall back to source stepping, and single codes then read 29 to 50 mV wrong (bit 4 lost at code 16, for example), while a fresh operating point at the same codes read right. We take that for the solver and not the circuit, but it is the crossing's check, so we built the form that passes it.

The long units carry their contact heads in a smaller share of their resistance than the old unit, and the heads have another temperature coefficient. At ff, 1.26 V, 125 °C, wcs the window widened by about 1.1 mV at each end (tap 0 from 0.3955 to 0.3944 V, tap 255 from 0.8638 to 0.8649 V), and the ladder stayed monotonic. The nominal held tap there moved from +0.65 mV (code 255) to +0.92 mV (code 0) against the strong one, at ss_hot from +1.19 to +1.16 mV and at ff_cold from −0.67 to −0.52 mV (bench `filter`).

With the kit's mismatch on one group of devices at a time (the others with `mm_ok=0`, eight seeds at tt, schematic, by hand, on the four-stage form), the held less strong tap spread by:

| Devices with mismatch | rms over the codes |
|---|---|
| Holder resistors | 0.45 mV |
| Holder transistors | 0.14 mV |
| Strong R-2R resistors | 0.48 mV |
| RP and RQ | 0.48 mV |
| Strong ladder's transistors | 0.08 mV |

## Figures

Ten samples at each corner with the built form (seeds 1 to 10, bench `filter --seed`, by hand, schematic):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Held less strong tap, standard deviation at a code | 0.97 to 1.22 mV | 0.93 to 1.17 mV | 1.01 to 1.27 mV |
| Mean over samples and codes | +0.36 mV | +0.93 mV | +0.06 mV |
| Worst code of a sample, largest of ten | +2.27 mV | +2.85 mV | −2.43 mV |
| Samples above 2.4 mV | 0 of 10 | 2 of 10 | 1 of 10 |

Row `holder_mismatch` takes five samples at each corner in `signoff sim` (seeds 1 to 5). A sample runs only the bench's static deck, 5 to 10 CPU s, so the five samples add 30 to 50 CPU s to a corner.

## Status

Not mended. The spread of about 1.1 mV rms comes from the holder's resistors (0.45 mV), the strong R-2R (0.48 mV) and RP and RQ, which the model counts as one draw each (about 0.8 mV, the rest of the sum of squares), and at ss_hot it adds to the copy's systematic error (note Loop filter holder: narrow NMOS drivers). Drawing RP and RQ as four instances would bring it back to about 0.75 mV once the ladder sweep is made to converge. Halving it would take about four times the resistor area in both ladders, about 16,000 um2 more for the holder's 5,200 um2. A search of the standby tap on the holder itself would remove the difference, but with the holder's 2 to 4 us time constant each of the eight steps would need 10 to 20 us in place of 2.56 us.
