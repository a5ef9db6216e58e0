# Loop filter tap ladder

## Design

The two-tap precharge divider is replaced by an 8-bit ladder across the control window, V(k) = VDD (0.3125 + 0.375 k/256). An R-2R ladder of rppd (2R = 2.25k) is driven from the rails by one CMOS driver a bit, so its output is VDD k/256 behind about 1.15k. Two rppd resistors of 1.2 times that source resistance, one to each rail, give the offset and the scale in one node, and that node has a source resistance of about 0.43k. Each driver sits at vdd only when its tap bit and `pre` are both high, and the two offset resistors are cut with `pre` low, so the ladder draws current only while `pre` is high (0.84 mW at tt). The logic holds `pre` high through standby, so the ladder holds `vctrl` there.

## Lower bits too heavy

With the drivers sized for about 30 Ohm and every R drawn at half a 2R leg, our hand model of the ladder gave a falling step at the half-scale carry once the driver resistance reached 40 Ohm. The driver adds to every leg but not to the series resistors, so each stage passes slightly more than half of what it receives and the lower bits together outweigh the bit above them. We drew the series units 2.3 % longer than the legs, which is half the driver resistance plus a margin. A stage then passes slightly less than half, every carry steps up, and the worst step is the half-scale carry. At tt (schematic, `benches/loopfilter_tb.sp`, all 256 codes) the steps run from 1.71 to 3.19 mV with a mean of 1.76 mV, none falls, and no tap is more than 1.8 mV from V(k).

## Pass gates leaking into the idle ladder

The first schematic with the ladder in place leaked 26 to 45 nA out of C1 at 125 C with `pre` low (tt, vcp held at 0.375 to 0.825 V), which is 450 to 800 mV in 1 ms. With `pre` low every leg sits at vss, so the ladder output is at 0 V and the NMOS half of each pass gate sees the whole of `vcp` or n1 across it with no reverse gate drive. We gave the NMOS and the PMOS pass devices a node each on the ladder side, joined to the ladder output by transmission gates, and pull the NMOS side to vdd and the PMOS side to vss while `pre` is low. Both pass devices then have reverse gate drive.

## PMOS drain junction

After that change the leakage at 125 C was 1.4 to 2.9 nA into the filter, and it did not move when we lowered the PMOS gate from 1.2 to 0.9 V. It is the reverse current of the 30 um PMOS drain junction on n1 towards its n-well at vdd, so it scales with the PMOS width on n1 and `vcp`. The settling time at the high taps scales the other way, because the NMOS pass device has little gate drive there.

- With 10 um on n1 and 2 um on `vcp` the leakage fell to 0.46 to 1.0 nA at tt, but the precharge from 0 V to tap 255 took 356 ns at tt. Lowering every ladder resistor by a quarter (ladder power 0.63 to 0.84 mW) brought it to 310 ns at tt, but it was still 431 ns at ss_hot.
- We settled on 20 um on n1 and 2 um on `vcp`, and doubled the PMOS of the transmission gate on the PMOS side, whose leakage goes to a rail. At ss_hot the precharge from 0 V to tap 255 then settles in 334 ns, with 0.69 to 1.6 nA of leakage at 125 C (schematic, quick run of `benches/loopfilter_tb.sp` without the ladder sweep).

## Figures at the three corners

All from `benches/loopfilter_tb.sp` on the schematic. ss_hot and ff_cold are the same deck with that corner's libraries, supply and temperature, and the leakage runs are at 125 C with that corner's MOS models and supply.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tap 0, 128 and 255 | 0.3743, 0.5997, 0.8220 V | 0.3556, 0.5694, 0.7806 V | 0.3937, 0.6308, 0.8643 V |
| Step mean, smallest, largest (at 127 to 128) | 1.76, 1.71, 3.19 mV | 1.67, 1.63, 2.66 mV | 1.85, 1.80, 3.62 mV |
| Falling steps over 256 codes | 0 | 0 | 0 |
| Largest distance from V(k) | 1.8 mV | 1.6 mV | 1.0 mV |
| Ladder power with `pre` high | 0.84 mW | 0.68 mW | 1.03 mW |
| Settling to 2.5 mV, 0 V to tap 255 and vdd to tap 0 | 247 and 211 ns | 334 and 277 ns | 179 and 160 ns |
| Settling to 2.5 mV, tap 0 to 255 and back | 240 and 187 ns | 326 and 243 ns | 172 and 143 ns |
| Leakage into the filter with `pre` low, 125 C, `vcp` at 0.825 to 0.375 V | 0.87 to 1.90 nA | 0.69 to 1.62 nA | 1.04 to 2.28 nA |
| `vctrl` change over 1 ms of standby at tap 128, 125 C, `pre` high | −0.003 mV | −0.0002 mV | +0.008 mV |
| The same with `pre` low | +24 mV | +20 mV | +30 mV |

The leakage only matters with `pre` low, that is in closed-loop operation, where the pump takes it up as a static offset of a fraction of a picosecond. In standby `pre` stays high and the ladder holds the filter.
