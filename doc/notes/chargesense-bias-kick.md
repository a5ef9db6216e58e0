# Charge comparator: gated stages kicked the shared bias

Our first comparator turned the loads of stages 2 to 6 on at the rise of `az` and off after the strobe, through an NMOS in the source of each load, to save power between samples. The gates of all loads hung on the diode at `ib_cmp`. Switching 40 load units on put their gate-source charge onto that line, and the diode (5 uA) restored it with a time constant of about 6 ns. Every stage's trip point, the zeroed first stage included, moved by several millivolts during the hold (transient run of the comparator alone at tt, schematic), so the stored zero no longer matched the stage at the strobe.

We gave up the gating and run the stages continuously at 2.5 to 5 uA. The same mechanism returned in a milder form on the PMOS bias line `pb`, whose six load gates see their drains swing rail to rail when the chain saturates on the pump pulse. A 150 fF capacitor from `pb` to `vdd` holds it, and without it the decision followed the polarity of the pulse rather than the charge left on C2.
