# Loop filter standby holder

## Design

The strong tap ladder draws about 0.7 mA while `pre` is high, as much as the ring, so it no longer holds the filter in standby. A weak copy of it does. The copy is the same R-2R ladder with its offset and scale resistors, every resistor 100 times the strong one's and every driver a hundredth of its width, so it draws about a hundredth of the current and its voltage for a code follows the strong ladder's across the corners. Its output reaches the R1–C1 node (`n1`) through a long-channel transmission gate. `vcp` and `vctrl` follow through R1 and R3, because the pump and the ring's input take no DC current in standby.

The holder runs when `pre` and `pfd_en` are both low and `bias_en` is high (note Loop filter holder: current with the synthesizer off). Every instance of `loopfilter` now has the port `pfd_en` after `iso`, and `synth_core` wires its own `pfd_en` to it. With the holder off, its drivers put every leg at vss and its upper offset resistor is cut, so it draws nothing and its output sits at 0 V behind the switch.

The sequencer keeps `pre` high for TAP_SETTLE (12) reference cycles after the tap search, so that the strong ladder moves the filter to the chosen tap, and then drops it for the rest of standby. The holder's time constant against the filter's capacitance is about 2 to 4 us, too slow to move a tap step quickly.

| Device | Size | Reason |
|---|---|---|
| RHL0..7, RHT | rppd 0.5 x 425 um, 225 kOhm | 100 x RL, in the same material so that the ratio holds over corners and temperature |
| RHS0..6 | rppd 2 x 0.5 x 434.7 um | 100 x RS, 2.3 % long like RS against the driver resistance |
| RHP, RHQ | rppd 0.5 x 253 um, 134 kOhm | 100 x RP and RQ |
| MHP0..7, MHPP | PMOS 0.64 um | MDP and MPP / 100 |
| MHN0..7, MHT, MHNQ | NMOS 0.3 um | MDN / 80; at 0.24 um the copy read 0.75 to 1.0 mV high at tt |
| MHA..MHD | 0.5 um | NAND of the tap bit and `hold`, least size for the driver gates |
| MHNS, MHPS | 1 um / 1 um | long, so that the switch leaks little into `n1` in the closed loop, and its PMOS junction on `n1` is a sixtieth of MP6's |

## Figures

Bench `filter` at 84898c8, schematic: `signoff sim signoff/runtilesynth.toml filter` for the three corners, and `python3 benches/filter.py` by hand with `--temp` and `--passives` for the two crossings. The held tap and the strong tap are DC operating points of one filter at 19 codes (both sides of every carry of the upper five bits and the window's ends) with `pre` high and then low, at the corner's temperature, so the held value carries the corner's leakage through the holder. The standby run precharges taps 0 and 255, drops `pre` at 3 us and reads `vctrl` 2 ms later.

| Figure | tt | ss_hot | ff_cold | ff, 1.26 V, 125 °C, wcs | ss, 1.14 V, −40 °C |
|---|---|---|---|---|---|
| Held less strong tap, worst code | +0.21 mV (192) | +1.09 mV (255) | −0.67 mV (255) | +0.55 mV (255) | +0.63 mV (31) |
| The same after 2 ms of standby, worse of taps 0 and 255 | +0.17 mV | +1.09 mV | −0.67 mV | +0.55 mV | +0.61 mV |
| Frequency error at 0.63 f_out per volt | 0.013 % | 0.068 % | 0.042 % | 0.035 % | 0.040 % |
| Holder resistance at `n1`, code 128 | 50.5 kOhm | 62.7 kOhm | 41.9 kOhm | 55.0 kOhm | 54.2 kOhm |
| Filter supply current in standby, worst code | 13.2 uA | 11.4 uA | 15.6 uA | 20.0 uA | 12.6 uA |

The limit is 0.15 % (about 2.4 mV). Most of the error is the copy's difference from the strong ladder. The leakage at ff, 125 °C (1 to 2.3 nA with `pre` low) moves the held tap by only about 0.15 mV through the holder's resistance, and a leakage of 14 nA would still move it by less than 0.9 mV. The supply current depends on the code, from 6 uA at code 0 to its largest near the middle of the window, and at ff, 125 °C it includes the leakage of the strong ladder's wide drivers.

## Not done

- The mismatch between the copy and the strong ladder is in the note Loop filter holder: mismatch against the strong ladder.
- The figures above are from before the wider precharge pass devices. Those of bench `filter` with them are in the note Loop filter precharge settling.
