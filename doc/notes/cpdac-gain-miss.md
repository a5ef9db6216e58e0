# cpdac: dac_gain_error missed on charge

## What failed

With the trim converged on charge and the gain judged on charge, `dac_gain_error` misses 5 % at 7 of 15 samples: tt samples 3 and 4 (6.29 and 8.06 %), ss_hot samples 1, 3 and 4 (5.52, 5.22 and 9.26 %) and ff_cold samples 1 and 4 (5.31 and 7.16 %). The nominal run at ff_cold gives 5.41 %. These are the `signoff sim` runs of the trim bench's note (extracted cpdac, schematic others).

## Cause

Two causes show in the runs, and neither is the model.

- **The trims wander.** At step shift 4 each trim moves over 4 to 9 codes (3.2 to 7.2 %) in the second half of the 40,000 edges, so the last trims can land several codes from the balance. At tt sample 3 `trim_up` ran between 19 and 28 and stopped at 20, where the built gain error is −5.2 % and the direct one −6.3 %. The samples whose offset is small (tt 3, ss_hot 1 and 3) miss this way.
- **The comparator's offset outweighs the cycle's charge.** Samples 4 (6.5 to 7.1 fC) and ff_cold sample 1 (5.9 fC) have offsets beyond the spread of a cycle's net charge at the balance (requantization, RMS 1.3 LSB or about 2 fC), so nearly every residue is 1. The median split then no longer cancels the offset, and `trim_dn` drifts low at every corner (21 or 22 at samples 4).

The model's own error (`superposition_error_pct`, −2.2 to −0.35 %) adds to both. At six of the seven missed samples the built gain error at the last trims already exceeds 4.3 % in magnitude. At ff_cold sample 1 it is −3.8 % against −5.3 % direct, so there the model's error carries the sample over the limit.

## What we tried

1. **A charge model that follows the direct charge.** Taking each trim point's whole charge in a transient of its own, and each polarity's own trim apart from the other trim's effect (note on the charge model), brought the superposition error from −5.0 % (tt sample 1) and −3.6 % (nominal tt) to the present −2.2 to −0.35 %. The nominal tt run went from 5.89 to 3.44 %, but the misses above remained.
2. **A longer LMS run.** In hand runs that called the bench's own functions from a script not kept in the project (tt samples 3 and 4, one pulse model and offset each, 80,000 edges at step shift 4), sample 3 stopped at (28, 27) with gain errors of +1.30 and +0.33 %, but `trim_up` still ran over 20 to 28. Sample 4 grew worse, with `trim_dn` at 15 and −11.4 %.
3. **A smaller step.** In the same hand runs at step shift 3 (40,000 and 80,000 edges) and 2 (80,000 edges), sample 3's wander fell to 3 to 5 codes and its gain errors to −1.90 and +1.77 % (shift 3, 40,000), −0.67 and +0.71 % (shift 3, 80,000) and +1.50 and +1.01 % (shift 2). Sample 4 still missed, with `trim_dn` drifting low: −2.29 % at shift 3 and 40,000 edges but −11.95 % at 80,000, and −5.66 % at shift 2.

The bench keeps the register's default step shift of 4 and 40,000 edges, because the row judges the logic as it stands.

## Next

- A tracking step that keeps the wander within ±1 code, as the plan asks, would clear the samples of small offset. That belongs to the LMS RTL.
- The samples of large offset need a comparator whose offset stays well inside a cycle's charge spread (under about 1 fC, 0.4 mV on C2), or an error sign that an offset saturating the decisions cannot bias.

## With the unbiased LMS

After the LMS with the balanced weight and the stepped-down tracking step was merged, the tt corner was rerun once with the same bench (`signoff sim signoff/runtilesynth.toml cpdac --corner tt -j 3`, nominal and samples 1 to 5, 40,000 edges from trims of 32 at step shift 4, extracted cpdac, schematic others, comparator before its MPX change). The misses stayed where the offset is large or the trim has not arrived.

| run | trim_up, trim_dn (mean of second half) | up, dn error (%) | gain_error_pct |
|---|---|---|---|
| nominal | 25, 25 (24.81, 24.55) | +0.37, −2.79 | 2.79 |
| sample 1 | 25, 25 (24.45, 25.76) | −0.62, −3.98 | 3.98 |
| sample 2 | 23, 25 (23.47, 26.19) | −1.87, −1.71 | 1.87 |
| sample 3 | 21, 27 (22.63, 27.61) | −5.20, +1.62 | **5.20** |
| sample 4 | 35, 24 (34.33, 26.33) | +5.65, −6.24 | **6.24** |
| sample 5 | 28, 29 (28.16, 29.49) | +0.12, −2.17 | 2.17 |

The new LMS needs 200,000 to 300,000 reference cycles around the model to come within a step of its code from 32 (note on the LMS bias trace), so 40,000 edges (about 600 updates a polarity, the step down from 2^4 to 2^2) can end before the trims have settled. Sample 4, whose comparator offset is 6.5 fC, again splits up strong and down weak. A saturating offset makes the decisions' difference between the two halves of the weight depend on the tails of the charge's spread, and those differ between the halves, so the offset gets through even where the weight is balanced.

## In the .ci/run at 48786b8

With the comparator's shorter delay (MPX 0.6 µm) and the unbiased LMS, the row missed at 7 of 15 samples: tt 6.09, 5.20, 6.24 and 5.21 % (samples 1, 3, 4, 5), ss_hot 6.51 and 5.53 % (1, 5) and ff_cold 8.18 % (4). The thresholds now lie within 0.5 fC of zero at most samples, and at those `trim_up` settles 5 to 6.5 % weak with the charge built from the same pulses showing the same sign, so the sink trim's bias is in the decisions that the bench builds, not in the model's error. The samples 4 keep thresholds of 3.8 to 6.5 fC and split up strong and down weak as before.
