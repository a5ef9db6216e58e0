# Charge comparator design

`chargesense` gives the sign-LMS the sign of the net charge that a sample cycle leaves on C2. It senses `vcp` through an input switch and a 60 fF coupling capacitor into six NMOS common-source stages. Each stage has a PMOS current source and a PMOS diode in parallel as its load, for a gain of about 6 and a swing that the diode clamps. Stages 1 to 4 are coupled by capacitors and zeroed by a switch from output to input, and stages 5 and 6 are DC copies of stage 4, so their threshold sits at stage 4's zero. A master-slave flop holds `residue`.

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
| Between samples | open | closed | `vcp` carries the pump pulses, the stages sit at their zero |
| `az` high | closed | closed | the stages zero on `vcp`; `iso` rises one period before `az` ends |
| `az` fall to decision | closed | open | the pump and DAC pulses pass and the chain recovers |
| Decision | closed | open | falling edge of the internal clock `sdl`, Td after the strobe falls |
| After the decision | opens | close | |

The decision comes after the strobe rather than on its rising edge, because the chain cannot recover from the pump pulse within one period. The reasons and the ways we tried are in the note on the decision time. The residue is therefore valid Td plus one flop delay after the strobe falls, and the logic must read it no earlier, at the next divider edge.

## Results

`benches/chargesense_tb.sp` on the schematic: the comparator on the filter's `vcp`, the bias block through its real port, `az`, `iso` and the strobe from kit buffers at 960 MHz with N = 10 and M_DAC = 2, one sample every second divider cycle. Each cycle puts a 20 mV bump of 2T + 0.3 ns on C2 through a kit buffer and 37.5 fF, alternately up and down, and a known step through 10.6 fF. The signal is `vcp` at the strobe less `vcp` at the fall of `az`. A second filter without the comparator, driven the same way, gives the kickback. ss_hot and ff_cold are the same deck with that corner's libraries, supply and temperature.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Decision delay Td after the strobe falls | 3.05 ns | 5.41 ns | 1.79 ns |
| Threshold (offset), signal at which the decision flips | −0.27 mV | −0.48 mV | −0.74 mV |
| Band of mixed decisions around the threshold | 0.04 mV | 0.12 mV | 0.47 mV |
| Largest signal decided wrong (a negative one read as 1) | 0.29 mV | 0.42 mV | 0.51 mV |
| Kickback on `vcp` when the input switch closes at `az` | 0.15 mV | 0.12 mV | 0.01 mV |
| Supply current of the cell between samples | 70.5 uA | 72.3 uA | 109.5 uA |
| `ib_cmp` | 4.9 uA | 6.4 uA | 4.7 uA |
| Power between samples, with `ib_cmp` | 90 uW | 90 uW | 144 uW |

The tt and ff_cold runs read the residue 5 ns after the strobe falls and the ss_hot run 8 ns after, because Td there is longer than 5 ns. The threshold and the band come from the highest signal read as 0 and the lowest read as 1 among the 23 cycles, so they are as fine as the steps near the threshold (about 0.04 mV).

At tt every signal above −0.25 mV was read as 1 and every one below −0.29 mV as 0, so the comparator resolves a few hundredths of a millivolt about its threshold, and the bump's polarity moves it within that band. The threshold itself is −0.27 mV at tt and −0.74 mV at ff_cold, which we attribute to the charge of the first zeroing switch and of the iso switches (not separated by a run). The length of the dummy on the first stage's input (0.2 um) sets it, and 0.05 um moves it by about 1 mV, so it will spread over corners and mismatch.

Three figures miss their targets:

- Td is 5.4 ns at ss_hot, because `sdl` comes from a weak PMOS charging a capacitor. The budget is (N − M_DAC − 2)T, 4.17 ns at 960 MHz with M_DAC = 4, less the logic's setup.
- The cell draws 70 to 110 uA between samples, 90 to 144 uW with `ib_cmp`, against 50 uW. The diodes that let the stages recover from the pump pulse carry most of it.
- The threshold is −0.27 to −0.74 mV against the aim of ±0.1 mV, and at ff_cold the band of mixed decisions is 0.47 mV wide. A constant offset is taken up by the LMS only while it stays within the spread of the cycle's charge.

Random noise is not in these runs. The first stage (about 150 uS) and the 60 fF coupling capacitor give an estimate of 0.2 to 0.3 mV rms at the input, which dithers the sign but does not bias it.

## Next

A front end that samples `vcp` at `az` and after the pulse on two matched capacitors, compared by a differential stage, would cancel the switch charges to first order and keep the chain out of saturation. It would also free the decision from the recovery time, so Td and the diode currents could come down.
