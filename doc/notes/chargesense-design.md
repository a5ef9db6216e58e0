# Charge comparator design

`chargesense` gives the sign-LMS the sign of the net charge that a sample cycle leaves on C2. It senses `vcp` through an input switch and a 60 fF coupling capacitor into six NMOS common-source stages. Each stage has a PMOS current source and a PMOS diode in parallel as its load, for a gain of about 6 and a swing that the diode clamps. Stages 1 to 4 are coupled by capacitors and zeroed by a switch from output to input, and stages 5 and 6 are DC copies of stage 4, so their threshold sits at stage 4's zero. A master-slave flop holds `residue`. The coupling node `vs` between the input switch and the coupling capacitor is tied to `vcp` by a keeper of about 1 MΩ (rhigh), so that it follows the mean of `vcp` while the switch is open and `az` starts from a step of under 10 mV in the chargesense bench. Without it `vs` floated to its leakage level, 1.03 V at ss_hot, and two ring periods of `az` at the top band did not zero the step (note Chargesense: a wrong decision at ss_hot's top band).

| Port | Direction | Function |
|---|---|---|
| `vcp` | in | filter node, C2 alone while `iso` is high |
| `az` | in | high: zero on `vcp` |
| `strobe` | in | arms the decision, which is taken Td after its fall |
| `residue` | out | 1 when `vcp` stood above its zeroed level, held until the next decision |
| `ib_cmp` | in | 5 uA from the bias block into an NMOS diode |

## Sequence

| Phase | Input switch | Zero switches | Notes |
|---|---|---|---|
| Between samples | open | closed | `vcp` carries the pump pulses, the stages sit at their zero, the keeper holds `vs` near `vcp` |
| `az` high | closed | closed | the stages zero on `vcp`; `iso` rises one period before `az` ends |
| `az` fall to decision | closed | open | the pump and DAC pulses pass and the chain recovers |
| Decision | closed | open | falling edge of the internal clock `sdl`, Td after the strobe falls |
| After the decision | opens | close | |

The decision comes after the strobe rather than on its rising edge, because the chain cannot recover from the pump pulse within one period. The reasons and the ways we tried are in the note on the decision time. The residue is therefore valid Td plus one flop delay after the strobe falls. The flop holds it until the next decision, and the logic reads it at the second divider edge after the strobe (E+3 for a sample marked at E).

The input switch is still closed until the decision, so the decision must come before the pump and DAC pulses of the next divider edge reach `vcp`. That edge comes (N − M_DAC − 2)T after the strobe falls, and its pump can start up to 36/32 of a period earlier, which leaves 3.75 ns at M_DAC = 4 and a ratio of 9 near 500 MHz. The note on the read at E+3 gives the figures.

## Results

Bench `chargesense` (`benches/chargesense.py`, `signoff sim signoff/runtilesynth.toml chargesense --corner C` at e7f0b18, schematic) runs the comparator on the filter's `vcp` at M_DAC = 4, with `az`, `iso` and the strobe from kit buffers and `residue` into the logic's input cell. It runs two cases, a ratio of 9 at 500 MHz and a ratio of 17 at the ring's top band, which it measures as the divider bench does. Sample marks are three divider edges apart, and each sample puts a 2 mV step on C2 of alternating sign. Pump-sized bumps of about 20 mV come at every divider edge, from 36/32 of a period before it, and those of E+1 and E+2 push against the sample's charge.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring's top band | 1657 MHz | 1172 MHz | 2308 MHz |
| Decision after the strobe falls, latest (`decision_ns`) | 1.62 ns | 2.80 ns | 1.00 ns |
| Window to the read at E+3, shortest (`window_ns`) | 16.9 ns | 23.9 ns | 12.1 ns |
| Margin (`margin_ns`) | 15.3 ns | 21.1 ns | 11.1 ns |
| Earliest pump pulse of E+2 after the strobe falls (`next_pulse_ns`) | 3.75 ns | 3.75 ns | 3.75 ns |
| Margin to that pulse (`pulse_margin_ns`) | 2.13 ns | 0.95 ns | 2.75 ns |
| Decisions against the charge's sign, of eight | 0 | 0 | 0 |
| Samples in which `residue` moved before the read, of eight | 0 | 0 | 0 |
| Power between samples, with `ib_cmp` (`power_uw_idle`) | 88.8 uW | 71.5 uW | 143.2 uW |
| CPU of the bench, with its ring run | 192 s | 181 s | 215 s |

`benches/chargesense_tb.sp` on the schematic, run by hand: the comparator on the filter's `vcp`, the bias block through its real port, `az`, `iso` and the strobe from kit buffers at 960 MHz with N = 10 and M_DAC = 2, one sample every second divider cycle. Each cycle puts a 20 mV bump of 2T + 0.3 ns on C2 through a kit buffer and 37.5 fF, alternately up and down, and a known step through 10.6 fF. The signal is `vcp` at the strobe less `vcp` at the fall of `az`. A second filter without the comparator, driven the same way, gives the kickback. ss_hot and ff_cold are copies of the deck with that corner's libraries, supply and temperature.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Decision delay Td after the strobe falls | 1.32 ns | 2.34 ns | 0.81 ns |
| Highest signal read as 0 | −0.89 mV | −0.84 mV | −1.04 mV |
| Lowest signal read as 1 | +0.79 mV | +0.56 mV | +0.94 mV |
| Signals decided against their sign | 0 | 0 | 0 |
| Kickback on `vcp` when the input switch closes at `az` | 0.16 mV | 0.09 mV | 0.05 mV |
| Supply current of the cell between samples | 69.2 uA | 56.0 uA | 108.9 uA |
| `ib_cmp` | 4.9 uA | 6.4 uA | 4.7 uA |
| Power, one sample in 32, with `ib_cmp` | 89 uW | 72 uW | 144 uW |

With the present filter the signals of this deck are all about 0.6 mV or more, because `vcp` at the strobe still carries about 1 mV of the bump, of the bump's sign, and the reference filter carries the same. Every decision followed the sign of its signal at all three corners, so the threshold lies between the two rows above and is not resolved more finely.

We attribute the threshold to the charge of the first zeroing switch and of the iso switches (not separated by a run), which the dummy on the first stage's input (MZD1) cancels in part. With MZD1 at 0.2 µm the same deck put the threshold at −1.26, −0.91 and −1.59 mV (tt, ss_hot, ff_cold), and at 0.15 µm it moved inside the brackets above. About 0.05 µm of the dummy moves the threshold by 1 mV, so it will spread over corners and mismatch.

Two figures miss their targets:

- The cell draws 56 to 109 uA between samples, 72 to 144 uW with `ib_cmp`, against 50 uW. The diodes that let the stages recover from the pump pulse carry most of it.
- The threshold is known only to lie within about ±1 mV, against the aim of ±0.1 mV. A constant offset is taken up by the LMS only while it stays within the spread of the cycle's charge.

Random noise is not in these runs. The first stage (about 150 uS) and the 60 fF coupling capacitor give an estimate of 0.2 to 0.3 mV rms at the input, which dithers the sign but does not bias it.

## Next

A front end that samples `vcp` at `az` and after the pulse on two matched capacitors, compared by a differential stage, would cancel the switch charges to first order and keep the chain out of saturation. It would also free the decision from the recovery time, so Td and the diode currents could come down, and it would hold `vcp` from the strobe on, so the decision could use the whole window to the read at E+3 instead of the time to the next edge's pump pulse.
