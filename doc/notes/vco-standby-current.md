# Ring: current with en low

## What failed

With `en` low the ring stopped but kept drawing current. On a supply of its own it drew 263 µA at tt, 230 µA at ss_hot and 305 µA at ff_cold (wake runs of the vco bench, schematic, before the fix).

## Cause

`en` low pulls vbn to vss through MOFFN and vbp to vdd through MOFFP, which turns the starving devices off. MP2 still mirrors twice the vbp0 current into vbn, so MOFFN sank about 160 µA at tt. The V-to-I (M1 into RV, about 26 µA at mid-window), the fixed current (MF into RF, about 52 µA) and the reference amplifier with its Vth reference (about 14 µA) kept running as well.

## Fix

MSW, a PMOS switch of 16 µm by 0.13 µm in two fingers, sits in MP2's drain and is gated by `enb`. With `en` low the drain floats up to vdd and MP2 carries no current, so MOFFN sinks none. MSW is wide because its drop takes headroom from MP2. Even so, the ring runs 0.3 to 1.4 % slower at the same band and `vctrl`.

The V-to-I, the fixed current and the amplifier stay on, because every way we found of opening them made the ring settle 2 to 6 times more slowly after `en` rises. We tried these at tt with the vco bench's wake runs on altered netlists (schematic).

| Change | Ring with `en` low | Band 0 to 0.1 / 0.02 % | Band 63 to 0.1 / 0.02 % |
|---|---|---|---|
| None (before) | 263 µA | 6.7 / 9.5 ns | 6.4 / 8.4 ns |
| RV and RF opened at their ground ends | 14 µA | 20.6 / 40.8 ns | 19.3 / 21.9 ns |
| MF and RF split, a tenth always on and sensed by the amplifier, the rest opened | 19 µA | 19.2 / 36.7 ns | 14.4 / 26.3 ns |
| Fixed current copied 20:1 from a tenth of MF into vbn, RV opened | 19 µA | 17.6 / 41.4 ns | 20.3 / 24.3 ns |
| As above with RV closed, a fifth of MF | 51 µA | 12.4 / 16.7 ns | 11.4 / 15.1 ns |
| MSW, and RV opened at its ground end | 67 µA | 17.9 / 32.4 ns | 14.6 / 25.8 ns |
| MSW alone (chosen) | 94 µA | 6.0 / 6.0 ns | 5.0 / 6.4 ns |

- Opening the V-to-I turns M1 off. When it turns on again it takes its channel charge from `vctrl`, which comes back through R3 with C3 (about 9 ns), and the ring follows `vctrl`.
- Opening the fixed current moves og by the Vgs that MF needs, and the amplifier slews it through CC with a few µA.
- A small always-on leg keeps og, but the large device that it biases kicks the shared gate when it turns on, and the small leg recovers slowly.

## Figures

The wake runs are part of the vco bench (`python3 benches/vco.py --corner C --wake-only --jobs 2`, schematic, each corner at its own temperature). The ring runs with the bias, the output buffer and the divider's and counter's cells, `vctrl` at VDD/2 through R3 and C3, and `en` through a kit buffer at 10 ns. The stopped current is the ring's own supply from 2 to 9.5 ns. A wake time runs from `en` crossing VDD/2 to the first ring edge after which every three periods stay within the tolerance of the mean over the last third of the run.

| Corner | Ring with `en` low | Band 0 to 0.1 / 0.02 % | Band 63 to 0.1 / 0.02 % | Band 0 / 63 settled |
|---|---|---|---|---|
| tt, before | 262.6 µA | 6.67 / 9.55 ns | 6.41 / 8.36 ns | 348.6 / 1533.9 MHz |
| tt, after | 93.7 µA | 5.95 / 5.95 ns | 5.04 / 6.36 ns | 344.8 / 1521.6 MHz |
| ss_hot, before | 230.2 µA | 8.53 / 12.53 ns | 8.22 / 10.93 ns | 250.1 / 1109.8 MHz |
| ss_hot, after | 84.4 µA | 7.80 / 7.80 ns | 6.61 / 7.52 ns | 248.2 / 1103.8 MHz |
| ff_cold, before | 304.6 µA | 7.26 / 7.26 ns | 4.48 / 6.40 ns | 478.3 / 2091.4 MHz |
| ff_cold, after | 107.6 µA | 2.36 / 6.60 ns | 3.25 / 6.62 ns | 471.8 / 2070.3 MHz |

The slowest band reaches 0.02 % sooner at every corner (`wake_ns`, 9.55 to 6.36 ns at tt, 12.53 to 7.80 ns at ss_hot, 7.26 to 6.62 ns at ff_cold). One figure is later, band 63 at ff_cold to 0.02 %, by 0.23 ns or half a ring period. MP2's drain falls from vdd at the wake and kicks vbp0 through MP2's gate-drain capacitance. The ring then starts 0.7 % fast and comes back from +0.03 % over about 3 ns, while before the fix it came up from -0.03 %. With MSW 4 µm wide that figure was 6.27 ns, but the ring ran 2 to 3 % slower, and we kept the wide switch.

The ring still settles before the vco bench's START (13 ns after `en`), with 12.37 ns at ss, -40 °C the closest (see below), and well within the 24 ns that the loop bench's transistor run gives it before the first reference edge.

## Operating point at ss, -40 °C

With MSW in place, Newton's steps no longer found the operating point of the vco bench's ring decks at ss, -40 °C, and ngspice fell back to its pseudo-transient of 20 ns. That ended with the beta multiplier of `bias` still dead (pb at 0.74 V against 0.47 V), because its start-up takes far longer. The ring then started 21 % slow in band 63 and crept up for over 30 ns, so the wake run failed and the band runs of two control voltages ran on a dead bias without failing. The old ring converged by Newton's steps in the same decks, by chance.

- The vco bench's ring and wake decks now run the pseudo-transient for 5 µs in 1 ns steps, which reaches the live bias (about 20 CPU s a deck, paid only where Newton's steps fail).
- An NMOS MSW (gate on `en`) converged by Newton's steps, but at ss, -40 °C it has too little gate drive above vbn and starved MP2, and the ring ran 23 % slow. We kept the PMOS.
- The divider bench's ring deck used the same 20 ns pseudo-transient. With MSW it failed at ss, -40 °C in the same way (`signoff sim signoff/runtilesynth.toml divider --corner ss_hot`: the ring moved from 892.7 to 962.7 MHz over its window and the bench stopped). It now runs the 5 µs pseudo-transient too, and the same run gave a top band of 1156.1 MHz and 0 of 18 wrong periods at -40 °C.
- The loop bench's transistor run at ff_cold found no operating point with MSW (Newton's steps, gmin and source stepping failed, then its transient start-up stopped on a time step too small). Its transistor and standby decks now set `.nodeset v(xcore.xvco.p2d)` at vdd, where the node sits with `en` low, and the bench at ff_cold then met every row but standby_current (`signoff sim ... loop --corner ff_cold` at e8f9e4c, and the `.ci/run` at 613f34d).

The loop bench's transistor run at ff_cold failed in the same way with MSW in place (`signoff sim signoff/runtilesynth.toml loop --corner ff_cold -j 2`). Newton's steps, gmin and source stepping failed, and ngspice's own pseudo-transient stopped with a time step too small, so the run gave no figure. Its runs at tt and ss_hot found their operating points. That deck has no pseudo-transient of its own, and we have not yet tried one there or a nodeset on MP2's drain.

With the longer pseudo-transient, the wake at ss, -40 °C takes 7.96 / 7.96 ns in band 0 and 5.77 / 12.37 ns in band 63, against 12.70 ns for the slower band before the fix, and the stopped ring draws 76.4 µA against 223.8 µA.

## Still open

The ring keeps about 94 µA at tt with `en` low. In the loop bench's standby run the divider and the cycle counter draw far more (see the note on the standby current of the core).
