# Loop filter tap step error

## What failed

The step between the two precharge taps was 0.925 of VDD/8 (schematic, `benches/loopfilter_tb.sp`, tt). The gain measurement divides the count difference by this step, and the gain budget allows about 2 % for the resistor ratio.

## Cause

With all three string resistors built from the same unit segment, the ideal ratios are 1/2 and 5/8. The enable and tap switches carry the string current and add about 50 Ohm at the bottom and 30 Ohm at the top, and the segments near the bottom see a different body voltage than those near the top. The lower tap sat 5.7 mV high and the upper tap 5.5 mV low.

## Fix

RB2, the segment that the upper tap adds, is drawn 3.8 um long instead of 3.4 um. At tt the step is now 1.004 of VDD/8. The step still moves with the switch resistance over the corners, so it is measured at each corner and the logic should use the measured step if the spread exceeds the budget.

## Status

The 8-bit tap ladder replaced the two-tap divider. The gain measurement now counts at taps 0 and 255, which are 0.375 VDD apart, and the ladder's span is ratiometric (0.4476 V against 0.4482 V at tt, schematic, `benches/loopfilter_tb.sp`).
