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
