# Sign-LMS trim: signs, median split and end count

## Sign rule

At divider edge n the pump delivers I_CP·T_VCO·s[n] and the DAC delivers -(c[n]/32)·g·I_CP·T_VCO, where g is the DAC's gain relative to ideal for the polarity in use. A positive s means the divider edge comes late, the pump gives UP charge and the code sinks. The net charge of the cycle is then about

    q = I_CP·T_VCO·(1 - g)·s + q0

where q0 is charge that does not depend on s, such as the loop's own phase error. `residue` is the sign of q.

A weak DAC (g < 1) leaves charge of the sign of s, so residue·sign(s) is positive and the trim of that polarity must rise. A strong DAC gives the opposite. Within one polarity sign(s) is constant, so q0 would move the trim just as much as the gain error. The factor sign(|s| - m), with m the median of |s|, splits the samples into two equal halves. q0 adds the same bias to both halves and cancels, while the gain term is larger in the upper half and remains. The update on a sample cycle is therefore

    trim(polarity of c) += step · sign(residue) · sign(s) · sign(|s| - m)

with a higher trim code giving a stronger cell. `trim_up` serves the sink cells (c > 0) and `trim_dn` the source cells (c < 0). Cycles whose code and s differ in sign belong to neither polarity and are skipped, and both trims hold while the fraction is zero.

## Sample timing

Sample cycles are one divider period in 32, at a position drawn for each block of 32 from a 16-bit LFSR, and only while the LMS runs (locked, `lms_en`, `cancel_en` and a non-zero fraction). `sample` is registered on divider edge E, as `p` and the code are, and marks the cycle that starts at edge E+1, whose pump and DAC charge are those of the code issued at E. `residue` is taken at edge E+2, so the update uses s and the code polarity captured at E.

## Fixed median failed

We first split at the fixed 0.29. With an exact DAC and a constant charge q0 of +0.03 I_CP·T_VCO on every cycle, `tb_lms_trim` (RTL in Icarus, fraction 0.2) left the trims at 37 and 50 instead of 32, and at 27 and 14 for -0.03. The median of |s| is not 0.29 for each polarity. At a fraction of 0.2 it is 0.265 for s > 0 and 0.330 for s < 0 (bit-exact modulator of `model/modulators.py`, 40,000 cycles), so the halves are unequal and q0 leaks through. At dyadic fractions |s| takes a few discrete values (0.25, 0.5 and 0.75 at a fraction of 0.25, and almost only 0.5 at -0.5).

We now track the median of each polarity with a sign step of 2^-12 VCO periods on every cycle of that polarity, starting at 0.29. Samples within 1/256 of the median carry no update, so a fraction at which |s| hardly varies holds the trims instead of walking them. The same runs now end at 33 and 30, and at 32 and 33.

## Convergence

| Case (`tb_lms_trim`, RTL in Icarus, 60,000 cycles from 32) | trim_up | trim_dn |
|---|---|---|
| Sinks 10 % weak, sources 10 % strong | 45 (ideal 45.9) | 21 (ideal 20.6) |
| Sinks 10 % strong, sources 10 % weak | 22 (ideal 20.6) | 45 (ideal 45.9) |
| Exact gain, q0 = +0.03 | 33 | 30 |
| Exact gain, q0 = -0.03 | 32 | 33 |

The testbench's residue carries Gaussian noise of 0.02 I_CP·T_VCO. The sign-sign update needs that noise, or some spread of the residue, because a large gain error makes residue equal to sign(s) on nearly every cycle, and the two halves then cancel. Near the ends of a large error the drift is therefore slow.

The same holds at fractions where |s| takes only a few values. At a fraction of 0.25 with both polarities 15 % weak (trim 54 ideal), the sources reached 54 and 57 in 60,000 cycles but the sinks stayed between 30 and 40, because every cycle of |s| = 0.25, 0.5 or 0.75 gives the same residue. At -0.5 the sinks hold, since |s| is 0.5 on every sink cycle and all of them fall in the dead zone. These runs were made with `tb_lms_trim` changed by hand and are not part of the testbench.

## End count

A trim held at 0 or 63 for 1024 updates sets `cal_fail`. We first counted only the updates of the trim's own polarity and restarted the count whenever the trim left the end. With sinks 40 % weak the trim stepped between 62 and 63 and `cal_fail` never set in 250,000 cycles. Each trim's count now rises on every update, of either polarity, while the trim is at an end, and falls on every update while it is not. With a residue noise of 0.1 I_CP·T_VCO and a step of 2^5, `cal_fail` set after 121,709 cycles for sinks 40 % weak and after 133,383 cycles for sources 60 % strong (`tb_lms_trim`, RTL in Icarus). 1024 updates take at least 32,768 reference cycles, so a bench must allow for that.
