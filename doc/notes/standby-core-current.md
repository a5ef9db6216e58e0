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

3. Built: the divider, the cycle counter and the DAC drive sit on a switched rail, and the bias and the comparator stop their currents with `en` low. Run at every corner (below).

## Fix

- A new leaf, `railswitch`, powers `divider`, `vcocount` and `dacdrv` from `vsw`. Its PMOS header MH (240 µm in 96 fingers of 2.5 µm) is on while `en` is high, and an NMOS clamp MCL holds `vsw` and every output of the domain at ground while `en` is low. A 2 pF MIM decap sits on `vsw`. The domain's outputs drive only gates in the powered blocks (the PFD, the filter's iso switches, the comparator's logic, the DAC switches' inverters in `cpdac` and the logic), so they draw nothing when held low. The divider's n-wells sit on `vsw`.
- `bias` has a new input `out_en`, tied to `en` in `synth_core`. A NAND of `bias_en` and `out_en` drives MSW (the reference divider's switch) and MOFF3 (the follower's gate), and two PMOS switches (MSA, MSC) open the ib_amp and ib_cmp legs. The core and ib_vco stay on. With the follower's gate low no current is sunk from `iref_cp`, so every mirror of `cpdac` stops.
- Stopping ib_cmp alone left the comparator at 51 µA at tt. Its stages hold their zeroed input levels on the coupling capacitors, and each input device kept its current through the stage's diode load. Each stage now has an NMOS footer (MF1 to MF6, 16 µm) on a new `en` input of `chargesense`. At 4 µm the footers moved the comparator's threshold enough to misread a sample at tt (note Chargesense: 4 um footers moved the threshold at tt).
- The pump's mirrors take far longer than the old wake state to come back, so WAKE_CYCLES rose from 4 to 20 (the loop closes 21 reference cycles, 420 ns, after `en`).

The header's drop is 1.8 mV on average and 11 mV at its peak under the divider at ff_cold (2517 MHz, the divider bench's clock at 1.10 times the top band), by hand on a copy of that bench's deck. The divider bench powers the divider through `railswitch`, and so do the vco bench's stand-in load and the loop bench's ring decks.

## Figures

The standby and wake runs of the loop bench, by hand (`python3 benches/loop.py --corner C --standby-only`, schematic `cpdac` and others). Each block has a supply of its own, averaged over four reference cycles, and `rail` is the switched domain with its switch. The fraction is taken against the locked current of the `.ci/run` at 613f34d (1685, 1507 and 2052 µA).

| Block | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring (`vco`) | 96.4 µA | 82.0 µA | 106.9 µA |
| Bias, with ib_vco | 39.6 µA | 51.6 µA | 38.0 µA |
| Filter with its holder | 6.9 µA | 6.8 µA | 8.8 µA |
| Pump and DAC output stage (`cpdac`) | 0.12 µA | 1.69 µA | 0.01 µA |
| Divider, counter and DAC drive on `vsw` (`rail`) | 0.01 µA | 0.10 µA | under 0.01 µA |
| Comparator (`chargesense`) | under 0.01 µA | 0.01 µA | under 0.01 µA |
| PFD and output buffer | under 0.01 µA | 0.01 µA | under 0.01 µA |
| Sum | 143.1 µA | 142.2 µA | 153.7 µA |
| Over the locked current | 0.085 | 0.094 | 0.075 |

The wake run gives each pump copy its own bias, holds `vcp` at the control voltage with UP or DN on, and raises `en` through a kit buffer. A wake time runs from `en` crossing VDD/2 to the last moment at which the current lies more than 1 % from its mean over the run's last 50 ns.

| Current | tt | ss_hot | ff_cold |
|---|---|---|---|
| UP | 274.7 ns | 299.6 ns | 271.5 ns |
| DN | 230.7 ns | 239.0 ns | 231.0 ns |
| ib_cmp into the comparator | 41.9 ns | 42.3 ns | 39.4 ns |

- The pump's wake is set by `nbias` in `cpdac`, which the legs charge from ground. Its mirror gates come to about 4.5 pF by our estimate from their areas, for a time constant of about 17 ns near the end. In a run by hand at tt with the nodes saved, the follower's gate and `iref_cp` took the first 50 ns and `nbias` the rest.
- The comparator's stages take their levels at the first sample cycle's zeroing, which comes after lock (64 reference cycles or more after the loop closes), so its bias has ample time.
- The loop bench's transistor run starts in lock, with the ring's `en` rising at 1 ns. Its core ties the bias's `out_en` to `bias_en`, as the pump has been on since the wake in lock.

## Runs after the change

- `signoff sim signoff/runtilesynth.toml loop --corner tt -j 2` with the final cells (extracted `cpdac`, schematic others, footers at 16 µm) met every row: lock 33.9 ppm, no count error, the correction right, step_agreement 13.35 %, power 2.70 mW and standby_current 0.0637. Its wake run, on the extracted pump, gave UP 300.1 ns, DN 270.1 ns and ib_cmp 42.0 ns, 119.9 ns inside the wake state's 420 ns. It took 2204 CPU s, of which the standby run 79 s and the wake run 76 s.
- The same run with 4 µm footers also met every row: lock 33.9 ppm, no count error, the correction right, step_agreement 15.36 %, power 2.69 mW and standby_current 0.0638. The standby run gave the same 143.1 µA as by hand. Against 4.4 % and 2.03 mW in the `.ci/run` at 613f34d, step_agreement and the locked power both rose, and we have not traced why. The power bench by hand at tt (`python3 benches/power.py --corner tt`, schematic, counter running) gave 1.99 mW by blocks, as before, with 212 µW on the switched rail. Against 2.03 mW locked the fraction would be 0.085.
- The divider bench by hand (`python3 benches/divider.py --corner C --temp T`, schematic) counted every ratio from 8 to 22 and across 15/16 right at 1.10 times the top band at both temperature ends of every corner: tt 1803.8 and 1815.5 MHz, ss_hot 1271.7 and 1282.8 MHz, ff_cold 2517.4 and 2516.3 MHz (at -40 and 125 °C). `signoff sim` of the same bench at tt stopped at its 15-minute limit on the loaded machine, so it gave no figure.
- The model bench by hand (`python3 benches/model_bench.py --corner C`, schematic) gave relock in 1.48, 1.30 and 1.20 µs at tt, ss_hot and ff_cold against 2 µs, with the wake state of 20 cycles, and the frequency step in 8.84, 8.54 and 8.40 µs.
- The chargesense bench by hand with 16 µm footers decided every sample right at tt (margin 15.4 ns, pulse margin 2.14 ns). At ss_hot it read the top band's +2.35 mV sample wrong, as it did before the footers (listed as pending).

## Still open

The ring's 82 to 107 µA is now most of what is left, and at ss_hot the fraction is within 6 % of the limit. We did not try a trickle that keeps about a sixteenth of `iref_cp` in standby. By our estimate it would shorten the pump's wake to about 80 ns, since `nbias` would still settle over about 4.5 time constants, and cost about 11 µA, which ss_hot has no room for.
