# Ring: current with en low

## What failed

With `en` low the ring stopped but kept drawing current. On a supply of its own it drew 263 µA at tt, 230 µA at ss_hot and 305 µA at ff_cold (wake runs of the vco bench, schematic). A first fix, MSW, brought that to 94, 84 and 108 µA, which is still more than half of the tenth of the locked current that the whole core may draw in standby (about 169, 151 and 205 µA).

## Cause

`en` low pulls vbn to vss through MOFFN and vbp to vdd through MOFFP, which turns the starving devices off. MP2 still mirrored twice the vbp0 current into vbn, so MOFFN sank about 160 µA at tt. MSW, a PMOS switch of 16 µm by 0.13 µm in MP2's drain gated by `enb`, now leaves that drain floating with `en` low.

The V-to-I (M1 into RV, 26.6 µA at mid-window), the fixed current (MF into RF, 53.0 µA) and the reference amplifier with its Vth reference (14.4 µA) still ran. Opening them had made the ring settle 2 to 6 times more slowly after `en` rose, for three reasons.

- M1 takes charge from `vctrl` when it turns on again, and `vctrl` gets it back only through R3 into C3 (τ = 9.4 ns). At 0.31 f per volt, 0.02 % of frequency is 0.65 mV on `vctrl`, or 0.36 fC on C3.
- og must move by MF's gate voltage, and the amplifier slews it with a few µA through CC.
- The amplifier's own nodes (the mirror gate oa, the tail ta, vk) start far from their levels, and the long pair and mirror (2 µm) restart slowly.

## Fix

Every leg now opens at its ground or drain end, and each node that sets a current is parked at a rail with `en` low, so that it restarts from the same level after any length of standby. The step on wake is then made to land near the running level.

| Device | Size | Role |
|---|---|---|
| MSRV | NMOS 8 / 0.13 µm, 2 fingers | opens RV at its ground end; RV is 23.84 µm long instead of 24 µm for the switch's 79 Ω |
| MSRF | NMOS 8 / 0.13 µm, 2 fingers | opens RF at its ground end; RF is 33.58 µm long instead of 34 µm for its switch and the shorter amplifier's offset |
| MSVT | NMOS 1 / 0.13 µm | opens MVT in its drain, so vk rises to vdd and turns MA off. In the drain its drop does not reach vk. |
| MPOG | PMOS 1 / 0.13 µm | parks og at vdd |
| MPV | PMOS 1 / 0.13 µm | parks vbp0 at vdd, so M1's drain and MP2's gate start from one level |
| CKO | MIM 2 × 2 µm, og to `enb` | kicks og down on wake. CC is 5.41 µm square instead of 8 µm, so that CC and CKO keep the loop's dominant pole. |
| CKV | MIM 3.05 × 3.05 µm, `vctrl` to `en` | returns on wake the 17 fC that M1 draws from `vctrl` |
| MA, MB | 2 / 1 µm (were 4 / 2 µm) | the pair restarts in a few ns |
| MLA, MLB | 1 / 1 µm (were 2 / 2 µm) | as MA |

The tail mirror (MTN into MTP) keeps running, 2 to 4 µA at −40 and 27 °C and more when hot (see Figures), because MT then gives the amplifier its tail at once. Opened at MTP's source, tl fell to vss and MT started with a large tail that decayed slowly through the diode, and at ss, −40 °C the ring woke in 23.6 ns instead of 16.4 ns.

- Held gates. A gate left floating on its own capacitance sits at its leakage balance after a long standby, and the vco bench's wake runs start from the operating point with `en` low, which is that balance. We therefore park gates at a rail rather than sample and hold them.
- M1. We computed the charge that M1's gate takes from `vctrl` between its stopped state and its running state (tt, `vctrl` 0.6 V, M1's terminals stepped by sources). With RV open it takes 16.2 fC. With its drain open, as one would keep it in inversion, its source falls to vss, and M1 gives back 60.1 fC. With drain and source tied at 0.47 V it would take 0.5 fC, but that level moves with `vctrl` and the corner, and nothing holds it without current. A fixed capacitor driven by `en` returns most of the 16 fC. In the closed loop `en` stays high, so CKV adds 14 fF to C3's 0.55 pF.
- og. Its running level is 0.73 V at ff, 125 °C and 1.03 V at ss, −40 °C, while the kick lands at a fixed fraction of vdd. CKO lands og high at most corners, since the amplifier pulls og down faster than it lifts it.
- The shorter pair and mirror move the amplifier's offset, which lowered the fixed current by 0.3 % at tt. The RF and RV lengths above bring the ring back to 344.66 and 1521.3 MHz in bands 0 and 63 at tt, 27 °C, against 344.77 and 1521.6 MHz before.

## Attempts

Capacitances are the MIM areas at 1.5 fF/µm². Each line is a pair of wake runs of the vco bench (bands 0 and 63, `vctrl` at VDD/2, tt, 27 °C) on an altered netlist of the schematic, `python3 benches/vco.py`'s `wake_check` run by a script in the build folder. The current is the ring's own supply from 2 to 9.5 ns, and the times run from `en` to 0.1 % and to 0.02 % of the settled frequency.

| Change | Ring with `en` low | Band 0 | Band 63 |
|---|---|---|---|
| MSW alone (before) | 93.7 µA | 5.95 / 5.95 ns | 5.04 / 6.36 ns |
| Every leg and the reference opened, nothing parked | 0.01 µA | 33.7 / 45.3 ns | not settled in 40 ns |
| As above, og parked at vdd, tail 3 times wider | 0.01 µA | 21.8 / 42.2 ns | 23.0 / 25.7 ns |
| As above with CKV | 0.01 µA | 24.6 / 27.5 ns | 24.2 / 27.5 ns |
| vk and ta parked at vdd and tl at vss instead of opening RT and RTA, tail as before, CKV | 0.01 µA | 16.3 / 25.0 ns | 16.0 / 23.2 ns |
| As above, MVT opened in its drain, tail 3 times wider | 0.01 µA | 22.2 / 28.0 ns | 20.6 / 26.6 ns |
| As above, tail 2 times wider | 0.01 µA | 19.3 / 25.1 ns | 20.0 / 25.2 ns |
| As above, tail as before, CKO of 60 fF with CC at 36 fF, CKV 3.05 µm square from here on (2.9 µm above) | 0.01 µA | 12.3 / 21.0 ns | 13.0 / 20.9 ns |
| CKO of 26 fF with CC at 70 fF | 0.01 µA | 14.1 / 22.8 ns | 13.3 / 22.5 ns |
| CKO of 22 fF with CC at 75 fF | 0.01 µA | 14.0 / 22.7 ns | 13.9 / 21.8 ns |
| CKO of 26 fF, tail mirror running | 3.97 µA | 20.0 / 22.9 ns | 21.3 / 24.6 ns |
| As above, tail 2 times wider | 3.97 µA | 17.0 / 19.9 ns | 17.3 / 19.9 ns |
| CKO of 22 fF, a kick of 25 fF from `en` into oa | 0.01 µA | 20.4 / 23.3 ns | 20.2 / 23.5 ns |
| Pair and mirror at 1 µm | 0.01 µA | 8.2 / 17.0 ns | 6.6 / 15.9 ns |
| As above, CC at 38 fF and CKO at 12 fF | 0.01 µA | 11.2 / 14.1 ns | 10.0 / 14.6 ns |
| As above, RF and RV trimmed for the switches | 0.01 µA | 11.2 / 14.1 ns | 10.6 / 13.9 ns |
| M1's drain opened instead of RV, RV to ground, no CKV | 0.01 µA | 38.8 / 53.3 ns | not settled in 40 ns |
| Chosen: CKO of 6 fF with CC at 44 fF, vbp0 parked, tail mirror running | 3.97 µA | 11.1 / 14.0 ns | 11.9 / 15.8 ns |

With M1's drain opened, `vctrl` rose by 96 mV on wake and the ring started 1.8 % fast (band 0 taken from the run's last third, which still moved by 0.08 %). The slowest corner decided between the last lines. At ss, −40 °C, where og runs at 1.03 V, the trimmed line with CKO of 12 fF woke in 23.8 ns, with CKO of 6 fF in 20.3 ns, with vbp0 parked as well in 23.6 ns, and with the tail mirror running in 16.4 ns, against 12.37 ns before. A tail twice as wide on the chosen line woke in 16.5 ns at tt, 125 °C but in 19.5 ns at ss, −40 °C, against 19.3 and 16.4 ns, and moved the ring by 0.2 to 0.3 %, so we kept the tail.

## Figures

The vco bench at each corner and temperature end (`signoff sim signoff/runtilesynth.toml vco --corner C -j 2` at 39c6d5d, schematic). The ring is on its own supply, its stopped current is that supply from 2 to 9.5 ns (the larger of the two wake runs), and the wake time is `wake_ns`, the slower of bands 0 and 63 to 0.02 %. The figures before are those of MSW alone in the same bench.

| Corner | Ring with `en` low, −40 / 125 °C | Wake, −40 / 125 °C | Before: current, wake |
|---|---|---|---|
| tt | 2.31 / 8.04 µA | 13.5 / 19.3 ns | 89.8 / 102.0 µA, 5.91 / 6.25 ns |
| ss_hot | 2.09 / 5.31 µA | 16.4 / 20.1 ns | 76.4 / 84.4 µA, 12.37 / 7.80 ns |
| ff_cold | 3.89 / 13.35 µA | 11.4 / 16.6 ns | 107.6 / 127.2 µA, 6.62 / 6.71 ns |

- Most of the stopped current is the tail mirror, ib_vco / 4. At ff, 125 °C the same deck without it drew 1.5 µA, so the rest is leakage.
- The rows range_low, range_high and band_overlap are met at every corner and temperature, with band 0 from 212.4 to 429.6 MHz, band 63 from 1143.8 to 2254.4 MHz and at least 6.51 % overlap. The Kvco departure is 8.8 to 11.9 %, against 9.0 to 11.9 % in the datasheet's run, and the least tuning 10.95 %. The speed check saw no divider, counter or buffer error.
- The bench took 590, 616 and 684 CPU seconds for the two temperatures at tt, ss_hot and ff_cold.
- The divider bench, whose ring deck holds this ring, met divider_crossing at tt with 0 of 18 wrong periods at −40 and 125 °C and a top band of 1641.1 and 1652.1 MHz (`signoff sim signoff/runtilesynth.toml divider --corner tt` at 39c6d5d, 634 CPU seconds).
- The loop bench's standby deck, run alone at tt and ff_cold (`standby_deck` of `benches/loop.py` called by a script in the build folder, band 40, pump code 26 and 16, schematic), found its operating point with this ring. The ring drew 3.97 and 3.89 µA of the core's 1489 and 2236 µA, against 96.5 and 107.6 µA before (about 95 CPU seconds each).
- With `vctrl` at the window's ends (tt, 27 °C, 0.375 and 0.825 V) the ring woke in 19.4 and 12.9 ns, against 15.8 ns at VDD/2. CKV returns a fixed charge, while M1's draw grows toward the bottom of the window.

## Operating point at ss, -40 °C

With MSW in place, Newton's steps no longer found the operating point of the vco bench's ring decks at ss, −40 °C, and ngspice fell back to its pseudo-transient of 20 ns. That ended with the beta multiplier of `bias` still dead (pb at 0.74 V against 0.47 V), because its start-up takes far longer. The ring then started 21 % slow in band 63 and crept up for over 30 ns, so the wake run failed and the band runs of two control voltages ran on a dead bias without failing. The old ring converged by Newton's steps in the same decks, by chance.

- The vco bench's ring and wake decks now run the pseudo-transient for 5 µs in 1 ns steps, which reaches the live bias (about 20 CPU s a deck, paid only where Newton's steps fail).
- An NMOS MSW (gate on `en`) converged by Newton's steps, but at ss, −40 °C it has too little gate drive above vbn and starved MP2, and the ring ran 23 % slow. We kept the PMOS.
- The divider bench's ring deck used the same 20 ns pseudo-transient. With MSW it failed at ss, −40 °C in the same way (`signoff sim signoff/runtilesynth.toml divider --corner ss_hot`: the ring moved from 892.7 to 962.7 MHz over its window and the bench stopped). It now runs the 5 µs pseudo-transient too, and the same run gave a top band of 1156.1 MHz and 0 of 18 wrong periods at −40 °C.
- The loop bench's transistor run at ff_cold found no operating point with MSW (Newton's steps, gmin and source stepping failed, then its transient start-up stopped on a time step too small). Its transistor and standby decks now set `.nodeset v(xcore.xvco.p2d)` at vdd, where the node sits with `en` low, and the bench at ff_cold then met every row but standby_current (`signoff sim ... loop --corner ff_cold` at e8f9e4c, and the `.ci/run` at 613f34d).

## Still open

- The ring wakes 1.3 to 3.1 times more slowly than with MSW alone, in 20.1 ns at worst against 12.37 ns, so "as fast as now" is missed. It still settles well inside the wake state's 4 reference cycles (80 ns) before the loop closes.
- CKV is sized at tt and VDD/2. It leaves up to about 2 mV on `vctrl` at the corners and the window's ends, which R3 removes in about 10 ns.
- In the closed loop CKV couples the supply of the buffer that drives `en` into `vctrl`, at 14 fF against C3's 0.55 pF, and CKO couples the ground of `enb` into og.
- The tail mirror runs only while bias delivers ib_vco. If bias stops ib_vco in standby, tl rises to vdd and MT restarts from nothing, a case we have not run.
- Not run with this ring: the loop bench's settling and transistor runs and its whole standby row, mismatch (the shorter amplifier's offset sets the fixed current), and the six crossings.
