# Loop filter iso switches

On sample cycles `iso` parts R1 from C1 and R3 from `vctrl`, so that C2 alone holds the cycle's charge for the comparator. Each switch is a transmission gate at the far end of its resistor. Inside the cell an inverter makes the NMOS gate drive and an always-on pass gate the PMOS drive, so both halves switch together and their channel charges cancel. At that end the channel charge of the switch lands mostly on C1 (53 pF) or C3, and the part that reaches `vcp` goes through the resistor while the comparator is still zeroing.

| Switch | Devices | Added resistance at tt (vcp 0.6 V, vctrl 0.5 V) |
|---|---|---|
| R1 to C1 | NMOS and PMOS, 16 um each | 0.30 kOhm, 2.8 % of R1 |
| R3 to `vctrl` | NMOS and PMOS, 4 um each, half-size dummies on `vctrl` | 0.76 kOhm, 4.5 % of R3 |

We kept R1 at its drawn length, because it is the same segment as the pump reference and must track it. The R3 switch is small on purpose: its charge goes onto C3 and moves the ring directly, so the dummies on `vctrl` take back the half it leaves there.

## Effect on the filter

`benches/loopfilter_tb.sp` at tt (schematic) with `iso` held low, against the same deck on the previous cell (R1, R3, impedance and ladder rerun by us, settling and standby from the note on the tap ladder):

| Figure | Before | With the iso switches |
|---|---|---|
| R1, R3 in the cell | 10.81, 17.01 kOhm | 11.10, 17.77 kOhm |
| Impedance at `vcp`, 1 MHz | 10.45 kOhm, −25.8° | 10.64 kOhm, −25.8° |
| Tap step mean, smallest, largest | 1.76, 1.71, 3.19 mV | 1.76, 1.71, 3.19 mV |
| Precharge to 2.5 mV, 0 V to tap 255 and vdd to tap 0 | 247 and 211 ns | 249 and 212 ns |
| Tap 0 to 255 and back | 240 and 187 ns | 242 and 188 ns |
| `vctrl` over 1 ms of standby, 125 °C, `pre` high | −0.003 mV | −0.003 mV |
| The same with `pre` low | +24 mV | +69 mV |

The ladder and the precharge did not move. The leakage with `pre` low, as in closed-loop operation, rose from about 1.3 nA to 2.5 to 5.8 nA at 125 °C (`vcp` held at 0.825 to 0.375 V). It is the reverse current of the PMOS switch junctions on C1 and `vctrl` towards their n-well. In standby `pre` stays high and the ladder holds the filter, so standby is unchanged. In lock the pump takes the leakage up as a static offset of about 2 ps at 50 uA. A narrower PMOS on the R1 switch would lower it, at the cost of on-resistance near the top of the window.

These runs were made with a second inverter driving the PMOS gates. The pass gate that replaced it (below) sets the same static gate levels, and we have not rerun the deck since.

The model's R1 and R3 should include the added resistance. The settling and transistor runs of the loop bench carry it, because they use this cell.

## Charge of the switches on `vcp`

In the first version a second inverter made the PMOS drive one gate delay after the NMOS drive, so the two halves turned off in turn and their charges did not cancel. Weak inverters made it worse, because the switches were then still closing after `az` had ended. With the pass gate and a kit buffer of drive 4 on `iso`, the rise of `iso` moves `vcp` by about −2 mV within 0.5 ns and its fall by about −0.5 mV (`benches/chargesense_tb.sp`, tt, schematic). The comparator zeroes the first out before `az` ends.

`iso` drives about 40 fF of switch gates. The divider's `iso` output must have at least the drive of a `sg13g2_buf_4` for these edges. With `sg13g2_buf_1` the rise took about 0.7 ns and overlapped the end of `az`.
