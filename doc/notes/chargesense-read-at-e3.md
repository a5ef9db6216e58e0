# Charge comparator: the read at E+3 and the next edge's pulses

The logic now reads `residue` at the second divider edge after the strobe, E+3 for a sample marked at E, and sample marks are at least three edges apart. The comparator's master-slave flop is clocked only by `sdl`, which moves only with the strobe, so `residue` holds from one decision to the next, and the next strobe comes after E+4. The new comparator bench (`benches/chargesense.py`) checks this hold at every corner.

## What failed

The input switch stays closed from `az` until the decision, so the comparator listens to `vcp` until Td after the strobe falls. The pump and DAC pulses of the next divider edge (E+2) reach `vcp` (N − M_DAC − 2)T after the strobe falls, and the pump starts up to 36/32 of a period earlier when that edge comes late. At M_DAC = 4 and a ratio of 9 near 500 MHz this leaves 3.75 ns. The later read does not change this limit.

The first form of the bench started each pump-sized bump at its divider edge. With the comparator as it stood (MPX 1.5 µm long), decisions came 3.35, 6.00 and 2.00 ns after the strobe fell at tt, ss_hot and ff_cold (schematic), so at ss_hot the decision came 4 ps before the edge E+2. With the ratio of 8 at the top band, where E+2 comes 2T after the strobe, the bump of E+2 turned three of four decisions at tt.

## What we tried

We opened the input switch when the strobe rose, so that the comparator would hold `vcp` from the strobe on (a NOR of `qb` and `arm` in place of `q` at the switch's gate logic). The switch's charge on the floating coupling node moved it by −45 mV at tt, and `benches/chargesense_tb.sp` read 0 for every signal. A single switch onto the 60 fF coupling capacitor cannot hold `vcp` to a tenth of a millivolt. Two matched sampling capacitors, one taken at `az` and one at the strobe, would cancel that charge to first order, which is the front end proposed in the design note.

## Fix

Td is shortened, so that the decision comes before the earliest pulse of E+2 at every corner while the chain still has 2T + Td after the DAC pulse to recover. MPX is now 0.6 µm long in place of 1.5 µm. The bench puts the bumps of E+1 and E+2 against the sample's charge and starts them at the pump's earliest start.

| Bench `chargesense`, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| Decision after the strobe falls, MPX 1.5 µm (bumps from the edge) | 3.35 ns | 6.00 ns | 2.00 ns |
| Decision after the strobe falls, MPX 0.9 µm (bumps from the edge) | 2.19 ns | 3.87 ns | 1.33 ns |
| Decision after the strobe falls, MPX 0.6 µm | 1.61 ns | 2.80 ns | 1.00 ns |
| Earliest pump pulse of E+2, ratio 9 at 500 MHz | 3.75 ns | 3.75 ns | 3.75 ns |
| Window to the read at E+3, shortest of both cases | 16.9 ns | 23.9 ns | 12.1 ns |

Every decision followed the charge and `residue` held to the read in all three corners at 0.6 µm. In `benches/chargesense_tb.sp` at tt the shorter Td moved the threshold from −1.14 to −1.26 mV.

## Power

We tried the stage diodes at 1 µm in place of 0.5 µm. The cell drew 69 µW at tt in place of 89 µW, but three of four decisions at the top band went wrong, because the stages no longer recover from the pulse within 2T + Td at 1657 MHz. The diodes stay at 0.5 µm.

## Offset

With MPX at 0.6 µm, `benches/chargesense_tb.sp` put the threshold at −1.26, −0.91 and −1.59 mV at tt, ss_hot and ff_cold. We shortened the dummy MZD1 from 0.2 to 0.15 µm, and every decision of the same deck then followed the sign of its signal at all three corners, down to the smallest signals of about 0.6 to 0.9 mV. The deck cannot place the threshold more finely than that. The decision times and the bench's rows did not change.
