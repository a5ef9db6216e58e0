# cpdac: charge model and comparator threshold in the trim bench

These failures were met while the `cpdac` bench moved its trim from DC currents to pulse charges. Runs are hand runs of `benches/cpdac.py` (extracted cpdac, schematic others), `--seed N` giving the draw of signoff's sample N.

## Whole polarity taken with different histories

**What failed.** The first model took each polarity's whole charge at the middle trim at the end of the long transient of single cells, and the other trim points from transients of their own. At tt, seed 1 the LMS stopped at `trim_dn` 22, where the direct charge gain of the sources was −5.9 % and the model's −1.0 %, with a superposition error of −5.0 %.

**Cause.** A pulse's charge depends on the pulses before it by up to about 1 %, because the replica and the cells' tails recover over several nanoseconds. Running the same eight gain pulses forwards and backwards moved the gains by up to 1 % (6 and 12 ns spacing). The ratio of two whole charges taken after different histories carried that difference into every trim.

**Fix.** Every trim point's whole charge opens a transient of its own, including the middle one. On the same sample the superposition error fell to −1.4 %.

## Own and other trim taken together

**What failed.** The trim points were taken with both trims at the same code. At nominal tt the LMS stopped at (30, 22), where the sinks' direct charge lay 2.0 to 2.5 % above the model's and the sources' 3.1 to 3.6 % below it, while at (32, 32) all four pulses agreed within 1.7 %.

**Cause.** A polarity's charge follows the other polarity's trim. At nominal tt the sinks' whole charge is −62.1, −58.6 and −55.3 fC with `trim_dn` at 0, 32 and 63, and the sources' 56.9, 53.4 and 50.5 fC with `trim_up` at 0, 32 and 63, about a fifth of a code's own step (0.8 %) for every code of the other trim. We take it to come from the replica, because the parked cells' current flows into `vrep` and the replica's offset follows it. This was not traced inside the cell.

**Fix.** Each polarity's own trim points are taken with the other trim at 32, and the other trim's effect from its two ends, linear to the middle. At (30, 22) the superposition error fell to −1.5 % (own trims apart) and, at the trims that run then reached, −1.6 to +0.2 % with the other trim in.

## Injected charge read from a fast edge

**What failed.** The comparator's threshold search first stepped its source by 50 ps through 1 kΩ into 20 fF. The integrated charge was not in proportion to the step: 1.96 fC for 0.1 V, 0.70 fC for 0.05 V and −0.85 fC for −0.05 V.

**Cause.** The current spike lasts a few tens of picoseconds, and the integral over the transient's own points missed part of it where the time steps were long.

**Fix.** The step ramps over 1 ns. It gave 2.04 fC for 0.1 V.

## Time step too small at the bias start-up node

**What failed.** The threshold circuit stopped with `Timestep too small` at `xbias.st` near a strobe, once with a 50 kΩ injector at tt, seed 1 and repeatably with the 1 kΩ injector at tt, seed 4 (at 639 ns). `abstol=1e-13 vntol=1e-7`, `method=trap` and `rshunt=1e12` did not help.

**Fix.** The threshold circuit runs with a 0.2 ns step limit, which ran through at seed 4. We have not found why the node fails.

## Threshold beyond the search

**What failed.** At tt, seed 4 every decision over ±6 fC was 1.

**Cause.** The comparator's threshold lies between −6.1 and −6.9 fC there (offset about 2.8 mV on C2), well beyond the −0.27 mV that its own testbench gave at tt with N = 10.

**Fix.** The search spans ±12 fC in five steps. The large and scattered offset is a finding about the comparator, listed under the bench's figures.

## Precharge in every circuit

**What failed.** The threshold circuit and the nominal run's two circuits each spent 300 ns of precharge and 100 ns of release before their first cycle, 30 to 45 CPU seconds each.

**Fix.** The initial conditions now include the node inside the MIM capacitors of C2 and C3 (`xfilter.xc2.1`, `xfilter.xc3.1`) as well as `vcp`, `vctrl` and the R1-C1 node, so the filter starts on the window's middle and the precharge is left out. At tt, seed 4 `vcp` stood at 0.597 V 99 ns into the power-up, and the threshold search gave the same decisions and charges within 0.01 fC, for 85 CPU seconds against 118. The bench stops if `vcp` stands more than 50 mV from the middle after the power-up, so conditions that do not take are not missed.
