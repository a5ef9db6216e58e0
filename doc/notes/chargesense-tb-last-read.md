# Comparator testbench: the last cycle's decision was read after the run

`benches/chargesense_tb.sp` reads each cycle's decision 8 ns after its strobe falls. For the last cycle that moment lay 2.4 ns past the end of the transient, so its `meas` failed and kept the value of the cycle before. In each of our runs the last cycle's residue therefore repeated the one before it. With the dummy of the first stage at 0.15 µm the stale value made a signal of +1.34 mV read 0 at tt, and the deck printed a negative band of mixed decisions.

The transient now runs 4 ns past the last period, so the last read lies inside it. The short form that the crossings run uses (12 cycles) had the same fault and takes the same fix.
