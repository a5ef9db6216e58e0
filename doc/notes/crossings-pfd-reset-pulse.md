# PFD: reset pulse with slow devices

## What failed

With aligned edges both PFD outputs stayed high for 328 ps at ss, 1.14 V, −40 °C, 324 ps with bcs passives at −40 °C and 335 ps with bcs passives at 125 °C, against the plan's 150 to 300 ps (`benches/pfd_tb.sp`, short form, schematic, `make crossings`). The dead zone stayed closed: the net width followed the offset within 8.7 ps from −100 to 100 ps, and `lead` was right at ±100 ps at every crossing.

## Cause

The reset loop is a chain of ordinary gate delays (note on the PFD's reset pulse), so it follows device speed, and at slow devices and 1.14 V it runs about 36 % longer than the 241 ps of tt. The PFD holds no kit passive besides wire-load estimates, which scale by 0.9 at bcs and 1.1 at wcs, so ss_hot, with wcs wire loads at 125 °C, is expected to be longer still. We did not rerun ss_hot.

## Status

Not mended. A longer reset pulse adds pump noise and leaves both pump branches on for longer, and the model takes 300 ps. Shortening the loop would bring ff below 150 ps (176 ps at ff, 1.26 V, −40 °C, wcs), so the span of 1.9 between the slow and fast crossings does not fit the plan's window of 2.0 with margin for either end. Listed as pending.
