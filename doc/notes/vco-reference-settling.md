# Ring frequency drift after en: floating bank plates

## What failed

In the transistor run of the loop bench the ring's frequency still rose long after `en`, with `vctrl` held at its preset by the filter's initial condition. Over 20 to 100 ns it went from 960.1 to 961.7 MHz at ss_hot, from 960.2 to 960.8 MHz at tt and from 960.6 to 961.0 MHz at ff_cold (10 ns averages of `xcore.vco_out` in the `.ci/run` of the README, schematic), and it kept rising after the loop was released. The bench measures the ring from 25 ns, so its preset and the model's ring were about 0.3 % slow against the ring in the run at ss_hot. The transistor loop pulled `vctrl` down where the model did not, which gave `check_correction_right = 0` at ss_hot and `step_error_check_pct` of 35.8 % at ss_hot and 28.5 % at ff_cold.

## Cause

We first suspected the ring's rppd reference and the bias, and they are not the cause. We ran the ring deck of the loop bench (ring, output buffer into 200 fF, divider, bias enabled from the operating point, `en` at 1 ns) for 400 ns at the loop bench's preset band and `vctrl` of each corner, and averaged each node over whole ring periods. At ss_hot every node of the reference and the starving bias (og, nref, vk, ta, vbp0, vbn, vbp in `vco`; nb, pb, st, ib_vco, og, nref in `bias`) moved by less than 0.01 mV between 25 ns and 300 ns, and the bias output currents did not move at all.

What moved were the bottom plates of the band capacitors whose switch is off. The plate sits between the cmim and a 0.3 µm PMOS switch to vdd, and nothing sets its DC level. At the operating point the switch's leakage holds it at vdd. n1 is held low and n3 rests low while the ring is stopped, so the plates on those nodes start a full vdd above their node. Once the ring runs, each rising edge lifts them to about vdd + 0.5 V, the switch's drain junction to the n-well conducts, and the plate is pumped down a little each cycle. The diode current falls exponentially with the overshoot, so this settles over hundreds of nanoseconds. While the junction conducts it adds load to the ring, so the ring speeds up as the plates come down. At ss_hot (band 59) the plate of bit 5 on n3 peaked at 1457 mV at 20 ns, 1372 mV at 100 ns and 1327 mV at 300 ns, with vdd at 1.14 V. The mean of every off plate fell by 112 to 116 mV between 25 ns and 300 ns. A plate whose switch turns off while the ring runs starts from vdd in the same way.

## Fix

- Each bank plate got a keeper, a minimum NMOS (0.15 µm by 0.13 µm) from the plate to its ring node, gated by the band bit. When the bit turns the switch off, the keeper turns on and holds the plate at its node's DC level, so the plate swings between the rails and the switch junction never conducts. The plate's cmim is across the keeper, so the keeper only carries the DC and needs no width.
- When the bit is 0 the switch holds the plate at vdd and the keeper's gate is at vss, so the keeper stays off.
- Nothing in `bias` was changed, so `iref_cp`, `ib_amp` and `ib_cmp` are unchanged.

## Figures

All figures are from the schematic, with the ring deck above, 400 ns long, and its bias outputs loaded. Before is the ring without keepers, after the ring with keepers. The drift is the largest difference of a 10 ns average from the 300 to 310 ns window, over the windows from 30 ns on, each average taken over a whole multiple of three periods.

| Corner, band, `vctrl` | Before, 30 ns / 300 ns | Before, drift | After, 30 ns / 300 ns | After, drift |
|---|---|---|---|---|
| ss_hot, 59, 0.6758 V | 960.18 / 963.55 MHz | 0.349 % | 951.58 / 951.47 MHz | 0.013 % |
| tt, 51, 0.6058 V | 959.94 / 961.78 MHz | 0.191 % | 955.66 / 955.75 MHz | 0.020 % |
| ff_cold, 40, 0.6294 V | 960.00 / 961.26 MHz | 0.131 % | 955.58 / 955.66 MHz | 0.012 % |

The requirement is 0.05 %. What is left after the fix is measurement granularity at about 0.01 %, with no trend, and the windows at 10 and 20 ns are within 0.02 % too.

We repeated the after case in the loop bench's transistor deck at each corner, with every block on transistors and the logic in cosimulation, but with the loop held. `pfd_en` and `rst` were held so that neither the pump nor the DAC moved `vctrl`, which stayed within 0.05 mV of its preset. From 30 ns to 300 ns the ring stayed within 0.003 % at ss_hot, 0.008 % at tt and 0.012 % at ff_cold of its 290 ns window (951.5, 955.8 and 956.2 MHz). The same deck before the fix, with the loop released at 100 ns, is the run quoted under What failed.

The keepers add junction and overlap capacitance to the ring nodes, so at the same band and `vctrl` the ring is 0.6 % slower at tt and ff_cold and 1.2 % slower at ss_hot. The loop bench finds its band and preset again at each run, so the new presets come from the bench. At tt the ring deck's supply current was 1.255 mA before and 1.253 mA after, at 961 and 956 MHz.

The vco bench (`signoff sim signoff/runtilesynth.toml vco --corner C -j 2`, schematic) before is the `.ci/run` of the README and after is the ring with keepers. Each cell gives fmin and fmax (MHz), then the smallest overlap and the Kvco spread (%).

| Case | Before | After |
|---|---|---|
| tt, -40 °C | 305 / 1639 / 13.6 / 9.5 | 304 / 1625 / 13.8 / 9.7 |
| tt, 125 °C | 321 / 1667 / 6.7 / 11.8 | 319 / 1639 / 7.0 / 11.3 |
| ss_hot, -40 °C | 217 / 1162 / 12.9 / 9.5 | 216 / 1157 / 13.1 / 9.3 |
| ss_hot, 125 °C | 230 / 1179 / 6.7 / 10.5 | 229 / 1164 / 7.0 / 10.7 |
| ff_cold, -40 °C | 421 / 2276 / 13.3 / 8.4 | 420 / 2250 / 13.6 / 9.1 |
| ff_cold, 125 °C | 435 / 2308 / 6.1 / 12.6 | 433 / 2263 / 6.4 / 11.8 |

fmax fell by 0.4 to 2.0 %, the overlap rose by 0.2 to 0.3 points and the Kvco spread moved by -0.8 to +0.7 points. The divider, counter and buffer checks pass in all six cases.

The settling after a band switch while the ring runs was not measured separately.
