# Overspeed path on transistors

A loop that runs away to the ring's top band is brought back by the sequencer's overspeed check alone. With the loop closed the logic counts the ring over 32 reference cycles again and again, and a count above LOCK.overspeed (800, which is 1.25 GHz) opens the loop, precharges the filter to tap 128 for 25 cycles and starts a new band search. `benches/overspeed.py` runs that path on transistors at ff_cold, where the top band is fastest (2308 MHz at VDD − 0.3 V, divider bench).

## Deck

- Bias, ring, output buffer into its pad, loop filter with its tap ladder, divider and cycle counter are transistors (schematic leaves), wired as in the core. The PFD, the pump with the DAC, the DAC drive and the comparator are left out, and their inputs are loaded by kit cells and the comparator's wire capacitance. Without the pump `vctrl` stays where the runaway left it until the loop opens, which is the case the check exists for. With the pump, the divider's fast edges would pull `vctrl` down and lower the count.
- `rtl/sequencer.sv` and the divider-clock logic of the loop bench (`benches/cosim/loop_cosim.sv`) run in Icarus through d_cosim, in `benches/cosim/overspeed_cosim.sv`. The sequencer reads the counter's twelve bits through kit input buffers and drives `bias_en`, `en`, `pre`, `tap`, `band`, `div_rst`, `win` and `clr` through kit buffers. d_cosim gives every output 0 at the operating point, so `bias_en`, `div_rst` and `clr` leave the logic inverted and pass through kit inverters, which keeps the bias on and the divider and counter held there.
- The logic is preset at the end of CLOSE with the ring at band 63 and `vctrl`, `vcp` and the R1–C1 node at VDD − 0.3 V, the pump's upper compliance. The search and gain count that lead there are left out, as the loop bench starts its transistor run in lock.
- The path is run in two parts side by side, because one run of 1.1 µs at a 7.7 ps step would take several hours of CPU. The count run starts at the end of CLOSE and runs through the first overspeed window to the edge that opens the loop. The precharge run starts in CLOSED with a count above the limit just read, so that its first reference edge opens the loop, and runs until the band search has begun. Since `vctrl` holds still until the loop opens, the precharge run starts where the count run ends.

`make -j 2 overspeed` runs both (`OVERSPEED_CORNER` picks another corner).

## Results

Neither run finished, so there are no transistor figures for the path yet. Both ran at ff_cold on the schematic leaves with the bench at a3065e2, one core each. The count run (755 ns) was stopped after 85 CPU minutes and the precharge run (375 ns) after 105 CPU minutes, so the deck costs more than 14 CPU seconds a nanosecond at this corner, against about 3 for the loop bench's full core at 960 MHz. The count run needs three hours of CPU or more and the precharge run more than an hour and a half.

What did run:

- The deck's operating point converged by direct iteration at ff_cold and tt. In a first form the logic drove `bias_en`, `div_rst` and `clr` directly, d_cosim held them at 0 at the operating point, and with the divider and counter released there the run ended in NaN at ff_cold.
- The wrapper around `rtl/sequencer.sv` and the divider-clock logic, in Icarus alone with a count of 1500 on its inputs: the first reference edge closed the loop, the window ran over 32 cycles from the third edge, and the loop opened with `pre` high, `pfd_en` low and the divider held on the 37th edge. The band search began 16 cycles later at band 32, with the precharge hold of 16 cycles that the sequencer had at that commit.
- The pieces on transistors at the same corner: the divider counts every ratio from 8 to 22 on 2538 MHz (divider bench), and the vco bench's speed check counts the counter and the divider right at 2520 MHz, over 16 ns only. The ladder's precharge settling is in the note Loop filter precharge settling.

The path is therefore shown in parts and in the logic, not yet as one transistor run.

### Second try, a cheaper deck

The deck now holds the divider in reset through a kit tie cell, since without the pump its edges reach nothing, runs at 20 steps of the fastest ring period in place of 50, and takes the precharge run's length from the sequencer's `PRECHARGE_CYCLES` (24, so the run covers 26.5 reference cycles). The filter also has its `pfd_en` port, which the deck had lacked since the weak holder was added, and after the switched rail was merged the divider and counter sit on `railswitch` as in the core.

Both runs started at ff_cold on the leaves of 21210f7 (before the ring's open legs, the switched rail and the wider precharge pass devices) with that deck, one core each. Neither finished. After 3 h 35 min of CPU each they were stopped to free the machine for a `.ci/run`, and they gave no figure. A probe of the count deck stopped at 65 ns had not ended after 15 CPU minutes either, so holding the divider and the coarser step did not bring the cost below about 14 CPU seconds a nanosecond, and the divider is not where most of it goes. We have not split the rest (ring with its output buffer, counter at 2.3 GHz, filter ladder, cosimulation) by block.

## What the runs do not show

The search and lock that follow are the ordinary acquisition of the model and loop benches, which start from the precharge tap as this run leaves it. Two things keep that from being exact:

- A count that the sequencer left running after the check tripped took the place of the first trial of the search (note Sequencer: a count left running after the overspeed check opens the loop). The count engine now stops on the edge that opens the loop, and `tb/tb_sequencer.sv` checks it at band 46.
- At ff and 125 °C the cycle counter miscounts over long windows (note Cycle counter: high bits change on their own with fast devices at 125 °C), so these runs hold only at −40 °C.
