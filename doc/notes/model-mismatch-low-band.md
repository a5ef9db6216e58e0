# model: mismatch spectrum below 500 kHz

## What failed

The first comparison of the model's gain-error spectrum with equation (3) of Pamarti and Galton, over 200 kHz to 20 MHz at one fraction (0.2), gave its largest error of -1.3 dB at 283 kHz, at the plan's values and at tt alike. Four fractions (0.20, 0.19, 0.18 and 0.17) gave band errors at 224 kHz of -5.7, -0.3, +0.3 and -1.2 dB, so the spread of their mean was 1.35 dB there, too close to the row's 2 dB to say anything.

## Cause

The same deficit appears in the accumulated error s of the bit-exact modulator alone, without the loop: -1.4 dB at 250 to 320 kHz at a fraction of 0.2, against 0.2 dB at a fraction of 0.076. Near 1/5 the second-order modulator with its one-bit dither is not white below a few hundred kilohertz, which the closed form assumes. The loop model reproduces the sequence's spectrum; the closed form does not describe the sequence there.

## Fix

The comparison band of both spectrum rows is 500 kHz to 20 MHz, and the densities are averaged over the four fractions. Below 500 kHz lies 0.5 % of the residue's jitter variance at 960 MHz (model, tt), so the band holds what the jitter row depends on. Above 20 MHz the output phase, read once a reference cycle, nears f_ref/2. The bench prints the spread of the mean (`mismatch_psd_spread_db`, `requant_psd_spread_db`) beside each error.
