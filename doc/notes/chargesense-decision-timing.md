# Charge comparator: decision time

The agreed interface latched `residue` on the rising edge of the strobe, which comes one period after `dac_pulse` ends. At 960 MHz that leaves about 0.7 ns between the end of the pump and DAC pulses and the decision. During the pulses `vcp` moves by up to about 20 mV on C2 alone, against a residue of 0.1 to 0.3 mV, so every gain stage saturates.

We tried three ways of meeting the rising edge, each in transient runs of the comparator with a kit-buffered 20 mV pulse on C2 (tt, schematic):

- An input switch open from `az` to the strobe keeps the pulse out. The switch's own charge then sits on the floating side of the coupling capacitor (2 to 23 mV depending on its dummy), the chain saturates on it during the hold, and the stages need more than a period to come back after the switch recloses.
- Zeroing stages 2 to 4 during the hold removes that saturation, but the offset becomes the switch charge, and the charge of the stage 2 zeroing switch on its small input node (about 10 mV, 1 to 2 mV at the input) decided every cycle.
- Keeping the chain connected and deciding at the strobe gives it no time to recover from the pulse.

The comparator now stays connected to `vcp` from `az` to the decision and decides on the falling edge of an internal clock `sdl`, which follows the strobe up and falls Td after the strobe falls. The chain has the time from the end of the pulse to that edge, about 2T + Td, to recover. With diode loads in parallel with the current sources, stages of gain about 6 recover from the pulse in about 3 ns.

Td must stay below the time from the strobe's fall to the next divider edge, which reads the residue: (N − M_DAC − 2)T, 4.17 ns at 960 MHz with N = 10 and M_DAC = 4, less the logic's setup time. `iso` has fallen by then, so `vcp` is no longer on C2 alone. R1 returns the charge to C1 with a time constant of 24 ns and R3 to C3 with 7.5 ns, so the residue shrinks but keeps its sign, and the charge of the iso switches is part of the measured offset.
