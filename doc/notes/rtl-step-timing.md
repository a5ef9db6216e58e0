# Search timing within the frequency step

## What failed

The first sequencer took 376 reference cycles from the start of a re-search to loop closure (7.5 µs, `tb_sequencer`, RTL in Icarus). The frequency step must settle within 100 ppm in 10 µs, and the loop needs about 2.6 µs of that after it closes.

## Cause

Each count waited two cycles after the window before reading the counter and one more cycle before the next count started, with four cycles of ring settling per band step, 16 cycles of ladder settling before each gain count and 16 cycles on the way back to tap 128.

## Fix

- The counter is read one cycle after `win` falls, because the ripple counter settles within a nanosecond or two.
- A count that follows another starts in the cycle the previous count is done.
- Band steps wait three cycles for the ring.
- The gain counts wait ten cycles, and the return to tap 128 twelve. The ladder settles with a time constant of about 53 ns (310 ns from 0 V to tap 255 within 2.5 mV, at tt). The 10 mV left at the start of a gain count after a 0.45 V step adds about 0.4 mV to the count's average over 1.28 µs.

Closure now comes 342 cycles (6.8 µs) after the start. We kept 64-cycle gain counts. At 32 cycles the count difference is about 45 at 500 MHz, and the quantization of the two counts alone gives up to ±2.2 %, more than half of the ±4 % share of the gain budget.
