# Core: current in standby

## What failed

In standby the core must draw less than a tenth of its locked current. The loop bench's standby run gives 1577 µA at tt against 1689 µA locked, a fraction of 0.93, and 1214 µA at ss_hot against 1514 µA, a fraction of 0.80 (`signoff sim signoff/runtilesynth.toml loop --corner C -j 2`, extracted `cpdac`, schematic others, with MSW in the ring). The standby deck run alone at ff_cold (band 40, pump code 26, schematic `cpdac`) gave 2389 µA.

## Cause

The run holds the core as the logic does in standby: `bias_en` high, `en`, `pfd_en` and `pre` low, `rst` high with the reset word (N = 19) on `p`, the DAC code, `sign` and `sample` low, `win` low and `clr` high, the reference running. Each block has a supply of its own, and the currents are averaged over four reference cycles from 45 ns.

| Block | tt | ss_hot | ff_cold, deck alone |
|---|---|---|---|
| Divider (`divider`) | 1054 µA | 705 µA | 1626 µA |
| Pump and DAC output stage (`cpdac`) | 182.6 µA | 224.2 µA | 213.4 µA |
| Cycle counter (`vcocount`) | 97.5 µA | 64.8 µA | 207.9 µA |
| Ring (`vco`) | 96.5 µA | 82.0 µA | 107.6 µA |
| Charge comparator (`chargesense`) | 69.0 µA | 56.3 µA | 108.9 µA |
| Bias with the currents it delivers | 63.9 µA | 81.4 µA | 62.5 µA |
| DAC drive (`dacdrv`) | 14.3 µA | 0.02 µA | 62.5 µA |
| PFD, filter, output buffer | under 0.04 µA | 0.27 µA | under 0.05 µA |
| Sum | 1577 µA | 1214 µA | 2389 µA |

- Every `tspc_dff` whose clock is low and whose D is high draws about 96 µA while its reset is high. The first stage's pull-up (MP1 and MP2, on while the clock is low) fights MR1 on n1. We checked one cell alone at tt with an operating point. The divider's 1054 µA is about eleven times that, and we did not split it by cell. The counter's 97 µA is bit 0, on a low gated clock with `clr` high and its D high.
- The pump's currents are steered and never stop, the comparator stays biased, and the bias delivers its currents to them, with `pfd_en` and `en` low.
- The tap ladder draws nothing with `pre` low. The sequencer now drops `pre` in standby once the strong ladder has set the tap, and the weak holder then draws 11 to 16 µA (bench `filter`).

Without the divider and the counter the core would draw 425 µA at tt and 444 µA at ss_hot, fractions of 0.25 and 0.29, and 0.20 and 0.24 even with the ring at zero.

## Attempts

1. Built: MSW opens the ring's MP2 with `en` low (note Ring: current with en low). The core's fractions above are with it.
2. Tried and not built: the loop bench's standby deck run by hand at tt with `rst` and `clr` tied low, as a sequencer that releases the divider and the counter while the ring is stopped would hold them, and with the weak holder in the filter. Over the same four reference cycles the core drew 561 µA, and at its operating point, where the nodes left floating sit at their leakage balance, 628 µA. The divider still drew 80 to 112 µA and the counter 76 to 92 µA with their clocks stopped low, the pump 173 to 204 µA, the comparator 72 µA, the ring 75 to 84 µA, the bias 64 µA and the filter 11 to 12 µA. That is about 0.33 to 0.37 of the locked current, so releasing the resets alone cannot meet a tenth, and we did not build it.

## Fix

Not made yet. Besides the divider's and counter's resets, the core needs all of these. The reset of `tspc_dff` needs a path that does not fight its first stage (a cell shared by the divider and the counter, whose speed sets the divider's top band), and the pump, comparator and bias outputs need a standby input, which `bias` and `cpdac` do not have. The `standby_current` row stays failing and is listed in `signoff/pending`.
