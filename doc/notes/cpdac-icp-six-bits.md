# cpdac: six-bit pump code

## Design

`icp` gained a sixth bit. The reference diode on `iref_cp` went from m = 16 to m = 34 units, and a leg of 32 units with its select switch was added, so the current into the NMOS diode is icp/34 of `iref_cp` and code 32 gives 50 µA. Everything from the NMOS diode onwards is unchanged, so the pump at code 2k carries what it carried at code k before, and the DAC cells still follow the pump with I_LSB = I_CP/(32 M_DAC). The pump reference stays k·VDD/R_ref from `bias`.

Measured at mid-window with `benches/cpdac_tb.sp` (schematic; ss_hot and ff_cold are the same deck with that corner's libraries, supply and temperature):

| Corner | UP, code 16 | DN, code 16 | UP, code 32 | DN, code 32 | UP, code 63 | DN, code 63 |
|---|---|---|---|---|---|---|
| tt | 27.2 µA | 26.7 µA | 50.9 µA | 51.1 µA | 94.9 µA | 96.8 µA |
| ss_hot | 25.0 µA | 24.9 µA | 46.9 µA | 47.4 µA | 86.4 µA | 89.3 µA |
| ff_cold | 34.0 µA | 33.1 µA | 63.7 µA | 63.1 µA | 118.3 µA | 119.3 µA |

At code 63 and ss_hot, UP falls by 7.4 % from its mid-window value when `vcp` is 0.3 V below the supply, and DN by 4.7 % when `vcp` is 0.3 V above ground. Across the control window at that corner the two change by 4.5 % and 3.3 %, so both branches keep their headroom there.

The DAC charge against the pump at trim 32 and icp = 32 (8 and 39 LSB pulses of two ring periods at 960 MHz) stays where it was with five bits:

| Corner | Sinks, 8 LSB | Sinks, 39 LSB | Sources, 8 LSB | Sources, 39 LSB |
|---|---|---|---|---|
| tt | +3.3 % | +4.3 % | +3.7 % | +2.1 % |
| ss_hot | −0.1 % | +0.9 % | +3.4 % | +2.0 % |
| ff_cold | +6.0 % | +6.9 % | +4.5 % | +2.8 % |

## Current not proportional to the code

The current per code is not constant. Against code 32 it is 5.6 to 5.8 % higher at code 16 and 4.6 to 5.3 % lower at code 63 at all three corners. The gain measurement assumes Icp in proportion to `icp`, so at the ends of the range the loop gain lands up to about 6 % away from its target.

This is the output conductance that the note on UP and DN mismatch describes. The NMOS diode's gate voltage rises with its current while the drains of its copies stay at `vcp` or at the PMOS diode voltage, so the mirror gain falls as the code rises. The cascode proposed in that note would remove most of it. Until then, the model can take the unit at the code in use rather than at code 32.
