# cpdac: UP and DN currents apart

## What failed

At icp = 16 the first `cpdac_tb` run gave UP 58.2 µA and DN 54.4 µA at mid-window, a mismatch of 6.8 %. Over the control window the mismatch ran from 4.6 % to 13 %.

## Cause

NMOS output conductance in this kit is high. A w=1u l=2u device at 0.78 µA gains about 3 % of current for every 0.1 V of drain voltage, while the PMOS of the same size gains about 0.5 %. The NMOS diode MN1 sits at 0.35 V, but its copies (MDN, MN2 and the DN trim legs) sit at 0.6 to 0.7 V. Both pump currents came out high, and UP more so because its path passes through MN2, whose drain is at the PMOS diode voltage.

## Fix

- The NMOS unit was lengthened to L = 4 µm (w = 1 µm), which about halves the effect.
- MUP was set to m = 61 instead of 64 to centre UP on DN at mid-window.

At tt and icp = 16 the mismatch is now −0.3 % at mid-window and −2.2 % to +3.9 % over the window. DN still changes by 4.8 % across the window.

## Still open

A cascode on the NMOS side (MN1, MDN, MN2 and the sink cells) would remove most of the window dependence. It fits in the 0.3 V headroom only in weak inversion, and it was left out of the first cut to keep the instance count down.
