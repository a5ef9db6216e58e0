# Loop filter holder: narrow NMOS drivers

## What failed

With every driver of the weak ladder at exactly a hundredth of the strong one's width (PMOS 0.64 um, NMOS 0.24 um), the held tap read 0.74 to 1.02 mV above the strong ladder's at tt, 0.6 to 2.1 mV at ss_hot and up to 1.2 mV at ff_cold (holder as a separate subcircuit against the filter, DC at 20 codes, schematic). Resistors of rhigh in place of rppd gave nearly the same figures.

## Cause

A 0.24 um NMOS conducts less than a hundredth of the strong ladder's 24 um device (four 6 um fingers), so the legs at 0 and the lower offset resistor saw more resistance than the copy's scale, and every code came out high.

## Fix

The NMOS devices of the copy (MHN0..7, MHT, MHNQ) are 0.3 um. The difference is then +0.13 to +0.18 mV at tt, −0.16 to +0.93 mV at ss_hot, +0.54 to −0.71 mV at ff_cold and −0.62 to +0.40 mV at ff, 1.26 V, 125 °C. What is left grows with the code and changes sign between the corners, so a single width of the PMOS drivers cannot remove it. At 0.4 um the copy read up to 1.76 mV low at ff_cold.
