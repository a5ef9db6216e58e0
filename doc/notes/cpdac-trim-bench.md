# cpdac trim bench

The `cpdac` bench (`benches/cpdac.py`) trims the DAC on the charge that the loop sees. Each run measures its own sample's pump and DAC pulse charges and the comparator's offset on transistors, runs the sign-LMS RTL against decisions built from them, and then measures the charge gain at the trims the logic reached directly in a transient. All circuits of a run are loaded once in libngspice inside the bench. The cpdac cell is the merged extraction in every circuit, under signoff and by hand.

## Design

### Pulse charges on a held vcp

The charge circuit holds bias, pump and DAC with `vcp` held at VDD/2 by a source, whose current is the measurement. `up`, `upb`, `dn`, `dnb` and the fourteen cell inputs come from kit buffers with 50 ps ramps, and the trims are levels. Each transient starts from the operating point with every switch off, and its pulses follow one another 6 ns apart. A pulse's charge is the integral of the holding source's current from 0.5 ns before the pulse to 5.5 ns after, less the operating point's current. A run takes these transients:

| Transient | Trims (up, dn) | Pulses |
|---|---|---|
| Middle | 32, 32 | UP and DN for 0.25 and 1.0 ring periods, each of the seven sink cells and seven source cells alone for M_DAC periods |
| Own trim | t, 32 for sinks, 32, t for sources, t = 0, 1, 2, 4, 8, 16, 32 | the whole polarity (all seven cells) |
| Other trim | 32, 0 and 32, 63 for sinks, 0, 32 and 63, 32 for sources | the whole polarity |
| Gain, after the LMS | the converged trims | UP and DN for 0.25 and 1.0 periods, codes 8 and 32 of each polarity |

The model builds the charge of any cycle by superposition:

- The pump gives a fixed edge charge and a slope for each direction, from its two widths (UP for s > 0, DN for s < 0).
- A DAC word's charge is the sum of its cells at the middle trims, times the whole polarity's charge at its own trim (trim 0 plus each set bit's share) over that at 32, times a factor for the other polarity's trim.
- The other trim moves a polarity's charge through the replica's offset, because the parked cells' current flows into `vrep`. The factor is linear between the middle and each end.

### Comparator offset

A second circuit holds bias, the idle pump and DAC (switch inputs tied to their off levels), the filter with its iso switches and the comparator, with `az`, `iso`, `strobe` and `pre` from kit buffers. It powers up from zero with `uic`, and the filter's precharge puts `vcp` and the R1-C1 node on the middle tap. A known charge reaches `vcp` through a 20 fF kit capacitor from a source behind 1 kΩ, ramped over 1 ns just after the zeroing, and the charge is the integral of that source's current up to the strobe. A sample comparison follows the divider timing (N = 19, M_DAC = 2) and the residue is read 7 ns after the strobe falls. Five comparisons bisect the source's step over ±0.6 V (about ±12 fC). The threshold is midway between the charges of the highest step read as 0 and the lowest read as 1, and the offset referred to C2 is minus the threshold (`offset_fc`). The residue is then the sign of the cycle's charge plus `offset_fc`.

### Trim

The logic is `divider_logic` in Icarus under `benches/cosim/cpdac_lms.sv`, at N = 19, fraction 0.2, seeds 32 and 32 and step shift 4, for 40,000 divider edges (1,250 sample cycles). The bench answers every sample line, used or not, with the sign of the net charge of the cycle it names:

- The logic chooses a sample at the edge before the sample line from the `s` and `c` printed on the line before, and the DAC drive takes the sample line's word at the next edge. The cycle's pump pulse is therefore that `s` and its DAC pulse that word, at the trims printed on the sample line.
- The bench checks that the word encodes `c` (clipped at 39) and that `c` lies within 4 LSB of 32·s. A logic whose printed lines pair differently stops the run.

`code_alignment_rms_lsb` is the RMS of c − 32·s over the sample cycles.

### Gain at the converged trims

Each polarity's gain is the DAC's increment between codes 8 and 32 against the pump's increment between 0.25 and 1.0 periods, in the gain transient at the converged trims. `gain_error_up_pct` is the sinks against UP and `gain_error_dn_pct` the sources against DN, and `gain_error_pct` (row `dac_gain_error`) is the larger magnitude. `built_gain_error_up_pct` and `built_gain_error_dn_pct` are the same figures from the model, and `superposition_error_pct` is the largest of the four DAC pulses' direct minus built charge, in percent of the built charge. The DC gain at the same trims (`dc_gain_error_up_pct`, `dc_gain_error_dn_pct`) and `updn_mismatch_pct` at DC are printed as a cross-check, and no row reads them.

### Zero fraction

A second run of the logic at N = 15.0, seeded with the converged trims, runs 4,000 edges with the same decisions. `integer_trims_held` is 1 when both trims stand at their seeds on every edge.

### Nominal run only

- `icp` follows the loop bench's rule (pump current at code 32 and Kvco from `loop.ring_gain`). Mismatch runs keep `icp` at 32.
- **Comparator on transistors.** The circuit of the earlier checks (bias, PFD, pump and DAC, DAC drive, filter with its iso switches, comparator, every timing input from a kit buffer) puts the last used sink sample and the last used source sample of the run through the comparator, at the converged trims and two steps either side (both trims moved together). Each cycle's pump pulse and DAC word are those of the logic. `comparator_agrees` counts the decisions that match the sign of the built charge with the offset.
- **Spur.** On the same circuit at the default `reltol`, four reference cycles with the logic's last ratios and codes follow, and `ref_spur_dbc` is 20·log10(Kvco·V50/(2·f_ref)) from the 50 MHz amplitude on `vctrl`.

### Tolerances

The charge and offset circuits and the comparator checks run at `reltol=1e-4` and `chgtol=1e-16`, because a sample cycle's net charge is a few fC. The spur keeps the default `reltol` with `chgtol=1e-16`.
