# cpdac: the comparator reads 1 on the sample cycles of the trim bench

## What failed

In the `.ci/run` at 48786b8 the nominal runs of the `cpdac` bench put the comparator itself (schematic, MPX 0.6 µm, MZD1 0.15 µm) through six sample cycles each, at the converged trims and two steps either side. It read 1 on every cycle at all three corners, while the charge built from the pulse charges and the measured threshold was −0.28 to −3.53 fC on most of them. It agreed with the built charge on 1 of 6 cycles at tt and ff_cold and 0 of 6 at ss_hot. The threshold run of the same bench (idle pump and DAC, a known charge from a 20 fF kit capacitor) placed the threshold within 0.4 fC of zero at every corner, so the comparator follows a small charge when no pulse has just passed through the filter.

Before the comparator's delay element MPX was shortened from 1.5 to 0.6 µm (and MZD1 from 0.2 to 0.15 µm), the same bench agreed on 5 of 6 cycles at each corner, and its one disagreement lay within the threshold search's resolution.

## Suspected cause, not traced

MPX sets how long after the strobe the comparator's latch is armed. With the shorter delay the decision comes 1.0 to 2.8 ns after the strobe falls, so that it lands before the next divider edge's pump pulse (note on the read at E+3). On a trim bench's sample cycle the filter is still settling from the cycle's own pump and DAC pulses and from the iso switches' charge, which the `chargesense` bench's 2 mV steps do not carry. A decision that comes that early may see the settling tail as a positive charge. We have not run the cycle with both delays side by side.

## With the keeper on `vs`

The keeper that holds the comparator's coupling node at `vcp` between samples (note Chargesense: a wrong decision at ss_hot's top band) does not change this. A nominal run at tt with it (`python3 benches/cpdac.py --corner tt` by hand at 49d9618, extracted cpdac, schematic others, 854 CPU s) read 1 on all six cycles, whose built charges were −0.51 to −3.12 fC, so it agreed on 0 of 6. The threshold run gave −0.38 fC, the gain error 2.69 % and the reference spur −79.0 dBc.

## Status

Not mended. The trim bench builds its decisions from charge, so the `dac_gain_error` row does not see this, but a trim on silicon would take the comparator's decisions. The item stands in `signoff/pending` as `cpdac_comparator_agreement`.
