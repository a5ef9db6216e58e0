# Loop closure: a lone divider edge drove DN for a reference cycle

## What failed

The closure run of the loop bench replays the sequencer's own levels of `pfd_en`, `pre` and `rst` around the start-up closure on the whole core (`python3 benches/loop.py --corner C --closure-only` by hand with the bench of 148f58b, run for three reference cycles after the release in place of its two, extracted `cpdac`, schematic others). With the sequencer of 919f2ff the first comparison after the release was a DN pulse, and its net pump time was −18.32, −18.92 and −18.83 ns at tt, ss_hot and ff_cold, 17.6 to 18.2 ring periods at 960 MHz. The PFD then paired each divider edge with the reference edge after it, and the ring's mean frequency fell by up to 8.4 % (tt), 3.6 % (ss_hot) and 6.7 % (ff_cold) in the first two reference cycles after the release.

Once the model's divider gave its first edge with the ring's next edge, as the transistor divider does, the model saw the same kick. Relock after 1 ms of standby took 2.60 and 2.80 µs at tt and ss_hot, and at ff_cold the frequency did not stay within 100 ppm to the end of the 15 µs record (RTL in Icarus around the model, with the corner parameters of `signoff sim` of bench `model` at 919f2ff). The 10 % step took 9.20, 9.48 and 8.92 µs.

## Cause

`close_loop` raised `pfd_en` and released `div_rst` on the same reference edge. Both are registered, so they change just after it, and the PFD's flip-flops are held in reset while `pfd_en` is low. The PFD never saw that edge. The divider's first edge came 1.0 to 1.6 ns later, with the first ring edge after `rst` fell, and arrived alone.

The loop bench's transistor run ties `pfd_en` to `en` from 1 ns, so its PFD was armed long before the release, and the model's old divider gave its first edge a whole ratio after the release, close to the next reference edge. Neither bench saw a lone divider edge.

## Fix

CLOSE and WAKE go through a state ARM, in which `pfd_en` rises and `pre` falls while the divider is still held. The next reference edge releases the divider, and the PFD takes that edge. The model's `release_divider` gives the first edge with the ring's next edge.

In the closure runs by hand at a776b42 the first comparison's net pump time was +0.76, +1.68 and +0.87 ns (0.73, 1.62 and 0.84 ring periods), and the first divider edge came 0.68, 1.59 and 0.82 ns after the releasing reference edge. Over the reference cycle after the release the ring's mean frequency stayed within −1.50, +1.47 and +0.72 % of 960 MHz, of which −1.64, +1.28 and +0.46 % was there at tap 128 with the loop open. Around the model with the same parameters as above, relock took 0.94, 1.44 and 1.00 µs and the step 8.84, 8.42 and 8.40 µs. The bench's row `closure_first_error` holds the first comparison to two ring periods at every corner.
