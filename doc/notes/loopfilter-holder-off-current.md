# Loop filter holder: current with the synthesizer off

## What failed

The weak holder ran whenever `pre` and `pfd_en` were both low. With `bias_en` low, when everything else in the core is off, the filter therefore drew its standby current of 6 to 16 uA (bench `filter`, schematic).

## Fix

`loopfilter` has a port `bias_en` after `pfd_en`. The NOR of `pre` and `pfd_en` (`idle`) now goes through a NAND with `bias_en` to `holdb`, and an inverter makes `hold`, so the holder runs only when `bias_en` is high and `pre` and `pfd_en` are low. `synth_core` wires its own `bias_en`, and every testbench that holds the filter ties it high, except bench `overspeed`, which takes it from the logic. The model holds the R1–C1 node only with `bias_en` high as well.

| Device | Size | Reason |
|---|---|---|
| MPH3, MPH4 | PMOS 1 um each | NAND pull-ups on `idle` and `bias_en` |
| MNH3, MNH4 | NMOS 0.5 um each, in series | NAND pull-down, static |
| MPH5, MNH5 | 1 um, 0.5 um | `hold` from `holdb` |

## Figures

Bench `filter` now ends its static deck with `bias_en` low at every one of its 19 codes and prints the largest supply current as `off_ua` (schematic, `signoff sim` for the three corners, by hand for the crossing).

| Figure | tt | ss_hot | ff_cold | ff, 1.26 V, 125 °C, wcs |
|---|---|---|---|---|
| Filter current with `bias_en` low | 0.034 uA | 0.30 uA | 0.040 uA | 8.1 uA |
| The same in standby (`holder_ua`) | 13.2 uA | 11.4 uA | 15.6 uA | 20.4 uA |

What is left at 125 °C is the subthreshold leakage of the strong ladder's drivers (MDP0..7, 512 um of PMOS with the whole supply across it while its legs sit at vss) and of MPP. The wider series switches MNA and MPA of the precharge add about 0.45 uA of it at ff, 1.26 V, 125 °C (7.6 uA with them at 20 um).
