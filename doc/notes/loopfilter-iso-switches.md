# Loop filter iso switches

On sample cycles `iso` stops the current in R1 and R3, so that C2 alone holds the cycle's net charge for the comparator until the strobe. Two switches do it:

- C1's plate that used to sit on vss now goes to vss through an NMOS (MCB) that is on while `iso` is low. With `iso` high no current flows in R1 into C1.
- R3's switch is a transmission gate between `vcp` and R3 (MNS3, MPS3). `vctrl` keeps only C3, R3 and the ring's input, so no switch charge lands on it directly.

The NMOS gates take `isob` from an inverter and the PMOS gate takes `isoi` through an always-on pass gate, as before, so both halves of the R3 switch turn off together. The dummies take their gates one inverter later (`isod` from `isob`, `isodb` from `isoi`). They therefore turn on only after the switches are off, and take back the charge the switch left on its floating side instead of drawing it through the switch that is still closing.

| Device | Size | Reason |
|---|---|---|
| MCB, C1 plate to vss | NMOS 8 um, 2 fingers | 79, 108 and 67 Ohm at tt, ss_hot and ff_cold, 0.8, 1.0 and 0.7 % of R1 |
| MCD, dummy on the C1 plate (`cb`) | NMOS 2.3 um | takes back the part of the MCB charge that lands on `cb`, sized by the step run below |
| MNS3, MPS3, `vcp` to R3 | NMOS and PMOS, 4 um each | about 1.4 kOhm small-signal at `vcp` 0.6 V, tt |
| MND3, MPD3, dummies on `r3a` | NMOS and PMOS, 2 um each | half of MNS3 and MPS3 |
| MPI3/MNI3, MPI4/MNI4 | 1 and 0.5 um, 0.5 and 0.5 um | dummy gate drives, one inverter after `isob` and `isoi` |

The channel charge of MCB is about 10 fC with its gate at the supply (estimate from gate area and overdrive, not simulated on its own). The on-resistances of MCB come from a 1 mV drop at each corner's supply (`build/loopfilter_iso/ron`, schematic devices).

C1's Metal5 plate is on `n1` and its MIM top plate on `cb`. The Metal5 plate carries about 270 fF to the substrate (38,000 um2 at 7.1 aF/um2 from the kit's extraction rules), drawn as CW9 on `n1`. In this form that capacitance stays on R1's far end while `iso` is high, whichever plate is switched. The charge that MCB leaves on `cb` therefore reaches `vcp` through R1 with a time constant of about 2.5 ns, longer than `az`, so the dummy has to cancel it rather than `az` zeroing it.

## Resistance with the sample cycles

R1 and R3 are shortened so that each, with its switch in series, is 31/32 of the plan's 10.8 and 17 kOhm at tt, because the sample cycles add about 3 % to the loop gain (Sample cycles in the model, section Figures). R1 is no longer the same length as the pump reference segment. It is still the same rhigh width, so its spread follows the reference.

| Figure, filter testbench, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| R1 with MCB (drawn 1 x 6.9 um) | 10.44 kOhm | 10.37 kOhm | 9.16 kOhm |
| R3 with its switch (drawn 1 x 10.1 um) | 16.46 kOhm | 17.09 kOhm | 14.01 kOhm |

These are the resistance section of `benches/loopfilter_tb.sp`, run at each corner's libraries, supply and temperature (`build/loopfilter_iso/rvals`). The testbench now reads both values small-signal at 20 MHz with `vcp` and `vctrl` at the same bias, as the model's filter fit does. The earlier reading of R3 from a 0.1 V DC drop put the switch's channel in a different state, because at mid-rail both halves of the transmission gate are in weak inversion. With 8 mV across it the switch's small-signal resistance rises from about 1.4 to 2.1 kOhm.

The model's filter fit takes the R1-C1 node at `n1`, so it reads R1 without MCB, about 0.8 % below the series value. The R3 switch sits at mid-rail in weak inversion, so R3 with its switch falls towards the window's ends, where one half of the gate is fully on. At tt it reads 15.48 kOhm with both ends at 0.375 V and 16.20 kOhm at 0.825 V, against 16.46 kOhm at 0.6 V.

We have not rerun the model bench with these values, so the bandwidth at ff_cold and 730 MHz is not yet measured.

## Switch charge at the iso edges

A step run (`build/loopfilter_iso/steps`, schematic) holds three filters at taps 0, 128 and 255 with `pre`, releases `pre`, and raises `iso` for one 20 ns divider cycle through a `sg13g2_buf_4` each, with 50 fF on `vcp` and `vctrl`. `az` ends one ring period after `iso` rises, 1.04 ns at 960 MHz. The table gives `vcp` 1 ns after the rise and its further drift up to the strobe (1 to 19 ns), which is what the comparator sees. The `vctrl` step is read just before `iso` falls.

| Corner, tap | `vcp` (V) | `vcp` at 1 ns (mV) | `vcp` drift 1 to 19 ns (mV) | `vctrl` at rise (mV) | `vctrl` net after the cycle (mV) |
|---|---|---|---|---|---|
| tt, 0 | 0.374 | −0.45 | +0.03 | −0.26 | +0.01 |
| tt, 128 | 0.600 | −0.08 | −0.02 | −0.92 | −0.04 |
| tt, 255 | 0.822 | −0.02 | −0.03 | −0.31 | −0.02 |
| ss_hot, 0 | 0.355 | −0.39 | −0.02 | −0.19 | +0.01 |
| ss_hot, 128 | 0.569 | −0.11 | −0.06 | −0.69 | −0.05 |
| ss_hot, 255 | 0.781 | −0.02 | −0.07 | −0.45 | −0.04 |
| ff_cold, 0 | 0.394 | −0.85 | +0.05 | +0.71 | +0.02 |
| ff_cold, 128 | 0.631 | −0.00 | −0.04 | −1.49 | −0.05 |
| ff_cold, 255 | 0.864 | +0.15 | −0.06 | −0.89 | −0.04 |

The `vcp` step at the rise comes mostly from the R3 switch's half that lands on C2 and is settled within 1 ns. What is left after `az` is the MCB charge on its way through R1, within 0.07 mV at every corner and tap. At the fall of `iso` `vcp` returns by the same amount (within 0.05 mV over the cycle). `vctrl` steps by −0.2 to −1.5 mV at the rise, largest at mid-rail where neither half of the R3 switch is fully on, and relaxes back through R3 after the fall, which looks like an opposite step of similar size 20 ns later. The net change over a whole cycle is within 0.05 mV. In the earlier form the rise stepped `vctrl` by −4.7 mV in the loop.

In the 300 ns settling deck below, `vctrl` moved by about −0.3 mV across each `iso` edge at 0.651 V (tt, schematic, ring and divider behavioural).

Still open:

- At ff_cold mid-rail the `vctrl` step is 1.5 mV, above the 1 mV we aimed for. Wider dummies on `r3a` would trade it against the window's ends, where the sign turns.
- While `iso` is high the 270 fF on `n1` still takes charge from `vcp` through R1. The part of the previous cycle's charge that has not yet left C2 when `iso` rises (R1·C2 is about 23 ns) relaxes into it after `az`. We estimate a few percent of the previous cycle's net charge enters each comparison this way. No run separates it.

## Charge comparator on this cell

`benches/chargesense_tb.sp` at tt (schematic, `build/loopfilter_iso/cs`) puts the comparator on this cell. We ran the same deck on the previous cell (`build/loopfilter_iso/cs_old`) and on this cell without the 270 fF on `n1` (`build/loopfilter_iso/cs_nocp`) to find where the change comes from.

| Figure, tt | Previous cell | This cell | This cell without the plate parasitic |
|---|---|---|---|
| Threshold (offset) | −0.27 mV | −1.14 mV | below −0.94 mV |
| Lowest signal read as 1 less highest read as 0 | −0.04 mV | +0.03 mV | not defined |
| Largest signal decided wrong | 0.29 mV | 1.13 mV | 0.94 mV |
| Measured signal in the ±1 mV cycles | +0.94, −1.00 mV | +1.81, −2.09 mV | +1.22, −0.94 mV |
| Decision delay | 3.01 ns | 3.01 ns | 3.01 ns |
| Kickback at `az` | 0.15 mV | 0.15 mV | 0.14 mV |

With this cell the comparison fails. The signal, `vcp` at the strobe less `vcp` after `az`, carries about ±1 mV that alternates with the bump's polarity, so the known steps of 0.02 to 1 mV are buried in it, and every negative signal above −1.14 mV reads as 1. We take the alternating part to be the bump's charge that flowed through R1 into the 270 fF on `n1` during the bump and is still returning at the strobe, about 1 ns later. Without that capacitance the alternating part falls to about 0.3 mV, but every one of the 22 decisions read is 1, so a second cause moves the comparator's threshold by about −1 mV or more. We have not found it. The comparator decides about 3 ns after the strobe falls, while `iso` falls and MCB and the R3 switch close again, which is where we would look first. The residue of cycle 14 could not be read in any of the three runs (a measurement outside its interval in the testbench).

This cell must not be used for the comparison in the loop until this is settled. A transmission gate between R1 and C1, as in the earlier form, keeps the Metal5 plate on vss and leaves only the switch's junctions on R1's end. Its cost in the settling deck together with the R3 switch at `vcp` has not been measured.

## Run time

The first 300 ns of the loop bench's settling deck at tt (a copy of `build/integ/isoexp/J` in `build/loopfilter_iso/settle`, with this cell's netlist in `cells.spice`, `ngspice -b settle.sp` under `/usr/bin/time`, schematic, ring and divider behavioural) took 162 s of CPU. That run had R3 at 9.63 um, before its last change of length, and the same switches.

| Filter form | CPU, 300 ns |
|---|---|
| No switches | 228 to 240 s |
| Transmission gates between R1 and C1 and between R3 and `vctrl` | 454 to 535 s |
| C1 plate switch and R3 switch at `vcp`, without the plate parasitic and dummies (J) | 168 s |
| This cell | 162 s |

A switch on `vctrl` made the deck stiff, while the extra nodes alone cost nothing. The runs were made one thread each on the shared machine, so they compare to within about 10 %.

## Effect on the filter

`benches/loopfilter_tb.sp` at tt (schematic, `build/loopfilter_iso/tb`, 405 s of CPU) with `iso` held low:

| Figure | No switches | Earlier switches | This cell |
|---|---|---|---|
| R1, R3 in the cell | 10.81, 17.01 kOhm | 11.10, 17.77 kOhm | 10.44, 16.46 kOhm |
| Impedance at `vcp`, 1 MHz | 10.45 kOhm, −25.8° | 10.64 kOhm, −25.8° | 10.13 kOhm, −26.0° |
| Tap step mean, smallest, largest | 1.76, 1.71, 3.19 mV | 1.76, 1.71, 3.19 mV | 1.76, 1.71, 3.19 mV |
| Precharge to 2.5 mV, 0 V to tap 255 and vdd to tap 0 | 247 and 211 ns | 249 and 212 ns | 268 and 228 ns |
| Tap 0 to 255 and back | 240 and 187 ns | 242 and 188 ns | 259 and 201 ns |
| Leakage into the filter at 125 °C, `pre` low, `vcp` 0.825 to 0.375 V | about 1.3 nA | 2.5 to 5.8 nA | 1.3 to 2.9 nA |
| `vctrl` over 1 ms of standby, 125 °C, `pre` high | −0.003 mV | −0.003 mV | −0.003 mV |
| The same with `pre` low | +24 mV | +69 mV | +37 mV |

The earlier R3 figures came from the DC reading. The ladder does not move. The precharge is about 8 % slower because the ladder now charges C1 through MCB as well, which adds 79 Ohm to about 0.8 kOhm of source and pass gate. The PMOS switch junctions on C1 and `vctrl` are gone, so the leakage with `pre` low is back near its level without switches. What is left of the rise is the 4 um PMOS of the R3 switch and its dummy on `r3a`.

## Earlier form

The first switches were transmission gates at the far ends of the resistors, 16 um each half between R1 and C1 and 4 um each half between R3 and `vctrl` with half-size dummies on `vctrl`. They added 0.30 and 0.76 kOhm at tt. The R3 switch put its charge on C3 and stepped `vctrl` by −4.7 mV at every rise of `iso` in the loop, and the small node it left on `vctrl` made the loop bench's settling run at tt 2.5 times slower (2,837 s against about 1,130 s). The first version drove the PMOS gates from a second inverter, one gate delay late, so the halves turned off in turn. The pass gate replaced it, and `iso` needs at least the drive of a `sg13g2_buf_4` for these edges.
