# Sign-LMS bias trace

The first sign-LMS settled strong against an exact DAC. We traced the bias around the model, where the answer is known (gain 1.000, no mismatch, exact code 32), and changed the weight that the error sign is correlated with, the set of cycles that count and the step. Every figure below comes from the sampled loop model on the plan's parameters (`model/loop.py`, icp 32, the band nearest mid-window) with a Python copy of the logic, unless it says otherwise. Trims are the 6-bit codes in use. The scratch scripts of the trace were not kept; the sweep and the tests that cover the result are.

## Cause

The first weight was sign(s)·sign(|s| − m), with m a running median of |s| per polarity, on cycles whose code c had the sign of s. Two mechanisms biased it, and they add.

- **Cycles kept where c and s share a sign.** For small |s| this keeps requantization errors of the sign of s, so the net charge of the kept small-|s| cycles leans against s. Those cycles sit below the median and carry the weight −sign(s), so they push both trims up. With the trims frozen at 32 over 60,000 cycles at N = 19.2 and M_DAC = 2, the mean of sign(charge)·weight over every kept cycle (sample or not, for statistics) was +0.064 (sinks) and +0.045 (sources), against a slope of 0.027 and 0.026 per step from a run with the DAC 4 % weak, so 2.3 and 1.7 steps strong. At N = 10.26 and M_DAC = 4 it was 3.1 and 2.7 steps.
- **The loop's phase response to the pulses of earlier cycles.** The pump pulse of a cycle comes before or around its divider edge and the DAC pulse follows the edge for M_DAC ring periods. Even when their charges cancel, this dipole kicks the ring's phase, and the kick follows s of that cycle. We regressed the part of each cycle's charge that the open-loop charge s − c/32 does not explain (RMS 0.0021 ring periods) on s of the cycles before: the lag-1 coefficient was −3.5·10⁻³ at N = 19.2, M_DAC = 2 and −13·10⁻³ at N = 10.26, M_DAC = 4, falling over five lags, with a smaller square term. Since s[n] = e[n−1] − e[n−2] with e the modulator's quantizer error, s[n] and s[n−1] correlate by −0.5, and a weight built from s[n] alone picks this phase up. Taking every cycle of a polarity and splitting s at the median of all of them still left +0.49 and +0.22 steps at N = 19.2 and +1.09 and +0.70 steps at N = 10.26, M_DAC = 4.

Around the model with a Python rendering of the first RTL, the integrators averaged 35.4 and 34.9 codes over the second half of 400,000 cycles at step shift 1 (N = 19.2, M_DAC = 2), and 34.7 and 33.4 codes at step shift 4 over 48,000 cycles with a spread of 1.2 and 1.5 steps. The trims in use are the integers below, about half a step lower. In the logic bench (cocotb, the whole logic with the model) the dac_gain_right case moved the trims from 32 to 38 and 31 in 5000 cycles.

## Fix

The weight must follow s but be balanced against every signal of the earlier cycles. The phase at cycle n depends on e[n−2] and older errors, while the new part of s[n] is e[n−1]. A weight of sign(e[n−1] − median) alone is not balanced, because the polarity (the sign of s = e[n−1] − e[n−2]) ties e[n−1] to e[n−2]. It left −1.45 and −2.15 steps at N = 10.26, M_DAC = 4. With e uniform and white, e[n−1] given e[n−2] and s > 0 is uniform between e[n−2] and 0.5, so v = 2e[n−1] − e[n−2] = s + e[n−1] has a median (+0.5 for s > 0, −0.5 for s < 0) that does not depend on e[n−2]. The weight sign(v − m) is then balanced against any function of the earlier errors and still follows s. With the trims frozen at 32, it left +0.25 and −0.15 steps at N = 10.26, M_DAC = 4 and +0.03 and −0.04 steps at N = 19.2, M_DAC = 2, with 83 % of the first weight's slope. The modulator's quantizer errors measured there have autocorrelations below 0.01 at lags 1 to 5.

In `rtl/lms_trim.sv`:

- The trim rebuilds e[n−1] from `excess` (e[n] = e[n−1] + s + excess, reset to `excess`), so its ports did not change. `tb_lms_trim` checks it against the modulator's own register on every edge.
- Every cycle of a polarity counts, whatever its code, and the polarity is the sign of s. The median of v is tracked per polarity by one step of 2⁻¹² ring periods a cycle. A cycle whose v equals the median carries no update, and there is no dead zone, because a dead zone around a median leaves the counts above and below unequal and lets a constant charge through.
- The step is 2^LMS.step for 256 updates of a polarity and falls by one shift every 256 updates down to 2¹. At step shift 4 the wander was 1.2 to 1.6 steps RMS, at 2 it was 0.6 to 0.75, and at 1 it was 0.35 to 0.6 in runs of 400,000 cycles, so the trim tracks at 2¹. The sweep's second halves, which hold the slow part of the wander, show 0.47 to 1.00 steps RMS. From LMS.step = 4 the tracking step is reached after 768 updates of a polarity, about 49,000 cycles.
- Sample positions are drawn from the first 30 of each block of 32, so two chosen edges are at least three apart, and the residue is read at edge E+3.

## What the mean can show

Without the loop (the open-loop charge 32s − g·c as the residue) the frozen decisions were unbiased (−0.005 ± 0.007 for sinks over 23,000 samples), yet the mean trim over windows of 150,000 cycles at step 2¹ moved between 31.3 and 32.8. This is the information in the decisions, not a bias. One decision is dithered by about 1.3 LSB of requantization error, and with a slope of 0.024 to 0.035 per step a mean over W updates of a polarity is known to about 1/(slope·√W), whatever the step. The sweep therefore judges each case on the spread of eight batch means of its second half, and a half of 350,000 cycles (about 5,500 updates a polarity) gives a standard error of 0.15 to 0.35 steps.

## Known-answer sweep

`make lms-sweep` runs `benches/lms_sweep.py`: the bit-exact Python copy (`model/lms.py`, equal to the RTL edge by edge in `tests/test_lms.py`) around the loop model, 700,000 reference cycles a case from trims of 32 at step shift 4. A case passes when its mean over the second half lies within one step of the exact code by two standard errors and the run is at least ten time constants long.

The run below is `benches/lms_sweep.py --jobs 2 --traces build/lms_sweep/traces` at 9685ef7 (the same as `make lms-sweep`), on the model with the Python copy of the logic, 3,162 CPU seconds for the 26 cases. Case names give the ratio, M_DAC and the DAC gain of both polarities. The time constant is the longer of the 1/e lag and the integrated autocorrelation time of the second half.

| case | trim | mean | exact | spread | standard error | time constant (cycles) | gain error % | verdict |
|---|---|---|---|---|---|---|---|---|
| n10.01_m2_g1.00 | up | 31.94 | 32.00 | 0.79 | 0.26 | 33489 | -0.05 | pass |
| n10.01_m2_g1.00 | dn | 32.10 | 32.00 | 0.58 | 0.18 | 20621 | +0.08 | pass |
| n10.01_m4_g1.00 | up | 32.07 | 32.00 | 0.90 | 0.31 | 43270 | +0.06 | pass |
| n10.01_m4_g1.00 | dn | 32.06 | 32.00 | 0.73 | 0.22 | 19608 | +0.05 | pass |
| n10.26_m2_g1.00 | up | 32.13 | 32.00 | 0.80 | 0.26 | 48368 | +0.10 | pass |
| n10.26_m2_g1.00 | dn | 32.32 | 32.00 | 0.59 | 0.14 | 16625 | +0.26 | pass |
| n10.26_m4_g1.00 | up | 31.92 | 32.00 | 0.65 | 0.19 | 28302 | -0.06 | pass |
| n10.26_m4_g1.00 | dn | 32.36 | 32.00 | 0.60 | 0.16 | 18656 | +0.29 | pass |
| n10.49_m2_g1.00 | up | 31.97 | 32.00 | 0.65 | 0.16 | 16464 | -0.03 | pass |
| n10.49_m2_g1.00 | dn | 32.50 | 32.00 | 0.52 | 0.10 | 9882 | +0.40 | pass |
| n10.49_m4_g1.00 | up | 31.92 | 32.00 | 0.51 | 0.10 | 8531 | -0.07 | pass |
| n10.49_m4_g1.00 | dn | 32.51 | 32.00 | 0.54 | 0.10 | 10731 | +0.41 | pass |
| n10.51_m2_g1.00 | up | 32.13 | 32.00 | 0.75 | 0.24 | 42292 | +0.10 | pass |
| n10.51_m2_g1.00 | dn | 31.72 | 32.00 | 0.54 | 0.11 | 9254 | -0.22 | pass |
| n10.51_m4_g1.00 | up | 31.98 | 32.00 | 0.79 | 0.26 | 41672 | -0.02 | pass |
| n10.51_m4_g1.00 | dn | 31.86 | 32.00 | 0.47 | 0.09 | 8491 | -0.12 | pass |
| n18.26_m2_g1.00 | up | 32.04 | 32.00 | 0.89 | 0.29 | 62228 | +0.03 | pass |
| n18.26_m2_g1.00 | dn | 32.40 | 32.00 | 0.60 | 0.15 | 15947 | +0.32 | pass |
| n18.26_m4_g1.00 | up | 31.86 | 32.00 | 0.62 | 0.18 | 29195 | -0.11 | pass |
| n18.26_m4_g1.00 | dn | 32.50 | 32.00 | 0.58 | 0.14 | 16483 | +0.40 | pass |
| n18.49_m2_g1.00 | up | 32.02 | 32.00 | 0.55 | 0.10 | 9251 | +0.01 | pass |
| n18.49_m2_g1.00 | dn | 32.45 | 32.00 | 0.54 | 0.08 | 7868 | +0.36 | pass |
| n18.49_m4_g1.00 | up | 31.91 | 32.00 | 0.52 | 0.11 | 8657 | -0.07 | pass |
| n18.49_m4_g1.00 | dn | 32.40 | 32.00 | 0.54 | 0.11 | 12379 | +0.32 | pass |
| n18.51_m2_g1.00 | up | 32.08 | 32.00 | 0.80 | 0.26 | 43633 | +0.07 | pass |
| n18.51_m2_g1.00 | dn | 31.65 | 32.00 | 0.61 | 0.17 | 17783 | -0.28 | pass |
| n18.51_m4_g1.00 | up | 32.27 | 32.00 | 0.84 | 0.27 | 36281 | +0.22 | pass |
| n18.51_m4_g1.00 | dn | 31.67 | 32.00 | 0.54 | 0.12 | 9201 | -0.26 | pass |
| n19.01_m2_g1.00 | up | 31.94 | 32.00 | 0.80 | 0.27 | 35627 | -0.05 | pass |
| n19.01_m2_g1.00 | dn | 32.03 | 32.00 | 0.62 | 0.18 | 20560 | +0.02 | pass |
| n19.01_m4_g1.00 | up | 32.02 | 32.00 | 0.84 | 0.28 | 40048 | +0.02 | pass |
| n19.01_m4_g1.00 | dn | 32.20 | 32.00 | 0.51 | 0.14 | 11828 | +0.16 | pass |
| n19.20_m2_g1.00 | up | 32.85 | 32.00 | 0.88 | 0.29 | 29337 | +0.68 | miss |
| n19.20_m2_g1.00 | dn | 32.52 | 32.00 | 0.77 | 0.24 | 61977 | +0.41 | pass |
| n19.20_m4_g1.00 | up | 32.52 | 32.00 | 0.88 | 0.28 | 23646 | +0.42 | miss |
| n19.20_m4_g1.00 | dn | 32.40 | 32.00 | 1.00 | 0.34 | 68638 | +0.32 | miss |
| n19.20_m2_g0.85 | up | 54.87 | 54.06 | 0.84 | 0.28 | 29126 | +0.55 | miss |
| n19.20_m2_g0.85 | dn | 54.70 | 54.06 | 0.82 | 0.26 | 65787 | +0.44 | miss |
| n19.20_m2_g0.95 | up | 39.36 | 38.58 | 0.91 | 0.29 | 28089 | +0.60 | miss |
| n19.20_m2_g0.95 | dn | 39.21 | 38.58 | 0.80 | 0.26 | 65996 | +0.48 | miss |
| n19.20_m2_g1.05 | up | 26.77 | 26.05 | 0.89 | 0.29 | 29162 | +0.61 | miss |
| n19.20_m2_g1.05 | dn | 26.52 | 26.05 | 0.75 | 0.24 | 61870 | +0.39 | pass |
| n19.20_m2_g1.15 | up | 16.33 | 15.70 | 0.89 | 0.29 | 30078 | +0.59 | miss |
| n19.20_m2_g1.15 | dn | 16.29 | 15.70 | 0.73 | 0.24 | 70618 | +0.55 | miss, run too short |
| n10.26_m4_g0.85 | up | 54.00 | 54.06 | 0.68 | 0.20 | 33360 | -0.04 | pass |
| n10.26_m4_g0.85 | dn | 54.46 | 54.06 | 0.59 | 0.15 | 15804 | +0.28 | pass |
| n10.26_m4_g0.95 | up | 38.48 | 38.58 | 0.75 | 0.24 | 40837 | -0.08 | pass |
| n10.26_m4_g0.95 | dn | 38.89 | 38.58 | 0.56 | 0.16 | 30798 | +0.24 | pass |
| n10.26_m4_g1.05 | up | 25.99 | 26.05 | 0.65 | 0.19 | 28214 | -0.05 | pass |
| n10.26_m4_g1.05 | dn | 26.35 | 26.05 | 0.60 | 0.15 | 20316 | +0.25 | pass |
| n10.26_m4_g1.15 | up | 15.63 | 15.70 | 0.70 | 0.22 | 42699 | -0.06 | pass |
| n10.26_m4_g1.15 | dn | 15.94 | 15.70 | 0.56 | 0.14 | 16124 | +0.23 | pass |

Every case at the eight ratios off 19.2 passes, with means within 0.51 steps of the exact code, and so does every gain case at N = 10.26, M_DAC = 4. Ten of the twelve trims at N = 19.2 miss: they sit 0.40 to 0.85 steps strong at every gain and both M_DAC settings, and the case at 1.15 also runs short of ten time constants. These cases share one modulator and one sample sequence, so their wander is nearly the same trace. We ran the exact case at N = 19.2, M_DAC = 2 for 1,400,000 cycles (`--cycles 1400000`, same commit, 259 CPU s): its second half averaged 31.54 and 32.27 (spread 0.60 and 0.52, standard error 0.13 and 0.09, time constants 24,195 and 11,997 cycles) and passes. The mean over 350,000 cycles thus moved by 1.3 steps between the two runs. A fraction of 0.19999695 sits 0.2/65536 below 1/5, and the modulator's one-LSB dither barely stirs it, so its pattern drifts over some 300,000 cycles. The batch means of a 350,000-cycle half do not see that drift, and near such fractions the standard error understates the wander. The misses stay listed.

Around the model every exact-DAC trim sits within 0.51 steps (0.41 %) in the passing cases, against 2 to 5 steps for the first LMS, and the wander is 0.5 to 1.0 steps RMS at the tracking step.

## Acquisition and the logic bench

The traces of the sweep show how slowly the trims arrive. From 32 at a gain of 0.85 (N = 10.26, M_DAC = 4) the trims averaged 36.8 and 39.0 over the first 25,000 cycles, 48.3 and 49.6 over cycles 75,000 to 100,000, and reached 54 only after some 250,000. At the exact DAC the 25,000-cycle means strayed up to 3 steps from 32 over the first 200,000 cycles (N = 10.26, M_DAC = 2). The median split keeps only the difference between the two halves of a polarity, and when the gain error is large both halves leave charge of one sign, so a decision carries little drift. The gear leaves the acquisition step after 256 updates, long before the trim arrives.

The logic bench's dac_gain cases run 80,000 cycles from lock at N = 19.2 (`signoff sim signoff/runtilesynth.toml logic`, RTL in Icarus with the model). There the second half averaged 53.22 and 53.75 at a gain of 0.85 (exact 54.06), 34.17 and 33.67 at 1.0 and 18.50 and 17.92 at 1.15 (exact 15.70). The sweep's driver at 80,000 cycles gave 34.44 and 33.85 at 1.0 and 18.41 and 18.43 at 1.15, so the bench and the Python copy agree, and both show trims still on their way. These three cases stay in the bench as listed misses. Ten tracking time constants of 100,000 cycles or more do not fit the bench's budget of about six CPU minutes.
