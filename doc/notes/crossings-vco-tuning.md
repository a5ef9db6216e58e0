# Ring: tuning and Kvco flatness at the hot crossings

## What failed

The vco bench at the crossings (schematic, `make crossings`) met the range and overlap rows everywhere, but two plan figures of the architecture's ring row missed at 125 °C:
- The least tuning of a band over the control window was 9.2 % at ss, 1.14 V, 125 °C with bcs passives and 12.5 % at ff, 1.14 V, 125 °C with typical passives, against at least 13 %.
- Kvco departed from its band mean by up to 12.3 % over the window at ff, 1.14 V, 125 °C, 11.0 % at ff, 1.26 V, 125 °C, wcs and 10.6 % at ss, 1.14 V, 125 °C, bcs, against ±10 %.

At ss, 1.14 V, 125 °C, bcs the least overlap of the measured adjacent bands was 5.17 %, just above the 5 % row, and Kvco near 960 MHz fell to 233 MHz/V.

## Cause

Not traced. The least tuning is in band 63 (1188 to 1298 MHz, against 12.6 % in band 0), and it shrinks at 125 °C at every corner, so we expect that at the fast end the stages are partly limited by their own speed and not only by the starving current. bcs passives lower rppd and the cap bank together, which makes the fast bands faster still. The ring's temperature note already had 10.7 to 11.6 % of tuning at 125 °C at the signed-off corners.

## Status

The ring is not changed. A band that tunes 9.2 % still covers the 3.9 % step of that crossing with margin, and the range rows hold, so the miss is in the plan's margin for the band search and the gain measurement, not in coverage. It is listed as pending. The overlap is taken on the measured pairs (0/1, 31/32, 47/48, 61/62, 62/63) as in sign-off, so a pair between them could sit below 5.17 %.
