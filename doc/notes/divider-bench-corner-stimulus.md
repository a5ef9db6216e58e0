# Divider bench: ratio edges before the divider edge at ss_hot

The first run of `benches/divider_tb.sp` at ss_hot counted 8 VCO periods where the sequence asked for 15, in the first period after the ratio changed from 8. Every later edge came one ratio early, so the sample-cycle checks failed on the ratio 22 mark as well.

## Cause

The deck's `p` and `sample` sources change at fixed times, 240 ps after the `vco_out` edge that launches `div` at tt. At ss_hot (1.14 V, 125 °C) `div` rises about 300 ps after that edge, so the ratio edges came within about 60 ps of the `div` edge that latches them and the latch took a wrong word. In the loop this cannot happen, because the logic is clocked by `div` itself and changes `p` after it.

## Fix

The corner copies of the deck delay every `p` and `sample` edge by 0.3 ns, which puts them about 240 ps after `div` at ss_hot. At tt the deck is run as it is.
