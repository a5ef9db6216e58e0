# Loop filter precharge settling

## What failed

With the upper tap selected, `vctrl` took 298 ns from zero to come within 5 mV of its final value (schematic, `benches/loopfilter_tb.sp`, tt). The limit is 300 ns, so the slow corner would have failed.

## Cause

The divider was a string of about 2.4 kOhm. At the upper tap its Thevenin resistance is about 0.76 kOhm, and the n1 pass gate adds about 0.3 kOhm, so the time constant on C1 (53 pF) was about 56 ns.

## Fix

Every string resistor now has twice as many unit segments in parallel (string about 1.2 kOhm), and the switches that carry the string current are twice as wide. The divider draws about 1 mW while `pre` is high and nothing while it is low. We did not widen the pass gates because their leakage holds `vctrl` in standby.
