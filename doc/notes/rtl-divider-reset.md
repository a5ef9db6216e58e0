# Divider-domain reset with a stopped clock

## Design

The divider-clock logic is clocked by `div`, which stops while `div_rst` holds the divider. Its registers keep the synchronous reset of the existing cancel path, because the modulator and requantizer load their first sample on the edges seen in reset. The domain's reset is asserted at once with `div_rst` and released by two edges of `div`, so the first two divider edges after release are reset edges.

Until those edges have come, the domain's registers are unknown after power-up. Its outputs are therefore switched to the reset word (`p` equal to the integer part, code 0, no sample cycle) while the reset is asserted. The registers hold the same word after the reset edges, so the switch-over does not glitch. Words from the reference domain (DIVIDE, enables, trim seeds) are passed straight through in that time and loaded into the domain's copies on the reset edges, so nothing in the reference domain waits on an acknowledge from a stopped clock.

## Check

`benches/reset.py` resets the whole logic from power-up with the reference running, once with `div` running and once with `div` stopped, and counts output bits that are unknown during reset and ten cycles after it. Both cases give 0. With the switch-over removed from `p`, the stopped case gives 5, which shows that the bench sees it.
