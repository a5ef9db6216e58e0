# Transistor loop: run time over the limit

The plan was a single 4 us run of the whole transistor loop at each corner. The behavioural loop showed that 2.6 us are needed (1.5 us to settle, 1 us to measure), and we timed the first 300 ns of the transistor loop at tt before committing to it.

## Cause

About 830 PSP transistors are simulated at every time step, at 50 steps a ring period. The first-cut cells came out well over their device budgets (the pump and DAC 135 against 80, the DAC drive 126 against 90, the divider 264 against 150, the counter 170 against 70). The first 300 ns of the transistor loop (100 ns of start-up and ten reference cycles) took 811 s of CPU at tt (`make loop`, transistor run, `check_cpu_s`), so the 2.6 us run would take about two hours a corner.

## Fix

The loop bench uses the two-run form of the specification. A settling run keeps bias, PFD, pump with DAC, DAC drive and filter as transistors, with the ring and the divider behavioural in the phase domain: the ring is a parabola fitted to three runs of the transistor ring at the preset band, and the divider edge comes where the ring's phase reaches the cycle count that the logic accumulates from the ratios it issues. A second run holds every block as transistors for ten reference cycles, started in lock with the divider's first edge late, and shows that each divider period counts the ratio the logic issued and that `vctrl` moves the right way. Cutting the device counts is the way back to a single transistor run.

In the settling run, gear integration took half the Newton iterations of trap (7,051 against 12,304 over the first 150 ns at tt), so that run uses gear.
