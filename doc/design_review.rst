Design review
=============

The plan was reviewed twice before design work, by reading and by closed-form calculation, with nothing simulated. Each finding below keeps the failing case, its severity, the fix and what covers it. A finding whose part is not built yet names that part, and the part stands in ``signoff/pending`` until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The sign-LMS trim correlated ``lead`` with sign(c). The PFD still sees the divider's timing offset of hundreds of ps, so the product is about +1 whatever the DAC gain, and the trim ran to an end in 40 us.
     - blocks dac_gain_error
     - An auto-zeroed comparator (``chargesense``) gives the sign of each cycle's net charge on ``vcp``, correlated with sign(c) per polarity.
     - Around the model, the logic bench's cases at -20 %, 0 and +20 % gain error. On transistors, the ``cpdac`` bench at every corner with five fixed-seed mismatch samples on the extracted block: the LMS RTL converges both trims from mid-scale against the sign of each sample cycle's net charge, built from that sample's pulse charges and its comparator's offset, and the charge gain of each polarity is measured at the converged codes (row dac_gain_error). The comparator itself decides six cycles around the converged trims on the nominal run; it does not decide every sample cycle, which stands in ``signoff/pending``.
   * - DR2
     - A 64-cycle lock window counts 63, 64 or 65 divider edges in fractional lock, so half the windows failed.
     - blocks relock, frequency_step
     - Lock is a running edge-count difference kept from loop closure, within ±1 for 64 cycles; loss is a slip.
     - The logic bench's ``fractional_hold`` case (a fractional channel held for 1000 windows) and ``tb_lock_detect``.
   * - DR3
     - In standby the detector saw reference edges against a stopped divider and restarted the search.
     - blocks relock
     - The detector is frozen and cleared in standby and re-armed after wake.
     - The logic bench's ``standby_and_wake`` case (1 ms of standby) and the model bench's relock row.
   * - DR4
     - Counting divider edges at N_int over 32 cycles could end a search 13 % from the target.
     - blocks frequency_step, lock
     - Count VCO cycles against 32·N with the fraction, keep the nearer of the last two bands, six band bits.
     - The logic bench's cases at fractions +0.49 and -0.5 near N = 10 and 19.2 (``fraction_plus_near_10`` and its three neighbours).
   * - DR5
     - A beta-multiplier pump current against R1 moved the loop gain by ×0.6 to ×2.5 over corners and crossings.
     - blocks bandwidth, phase_margin
     - Pump reference k·VDD/R_ref with R_ref matched to R1, and a Kvco count after each band search that sets ``icp``.
     - ``bias`` carries the k·VDD/R_ref reference now. The loop bench measures Kvco and the pump current at its corner and sets ``icp`` the same way, and the model bench's bandwidth and margin rows hold at every corner. The crossings run (``doc/crossings.md``) ran the block benches at six crossings but not the model, so bandwidth and margin there are not known (listed in ``signoff/pending``).
   * - DR6
     - A square-law V-to-I made Kvco vary by ×0.53 to ×1.34 across the control window.
     - blocks bandwidth
     - An rhigh-degenerated V-to-I, Kvco flat within ±10 % over the window.
     - The ``vco`` bench prints ``kvco_spread_pct`` at every corner and temperature end. It reaches 11.9 % at ff_cold and 125 °C, so the ±10 % aim is not met and stands in ``signoff/pending``.
   * - DR7
     - A 420 to 1150 MHz typical range left 500 and 960 MHz uncovered at the speed corners.
     - blocks range_high, range_low
     - Range sized from corner runs of the ring, 390 to 1250 MHz at tt or more, six-bit bank with steps at or below 3.5 %.
     - The range rows of the ``vco`` bench at every corner and at -40 and 125 °C, and the vco bench at the six crossings of ``doc/crossings.md`` (band 0 from 249 to 337 MHz, band 63 to 1229 to 1983 MHz, overlap 5.17 % or more on the sampled band pairs).
   * - DR8
     - Sinks mirrored from DN cancelled UP charge, so an UP/DN mismatch left a residue that no single trim removes.
     - erodes jitter
     - Sinks are biased from a copy of UP and sources from a copy of DN, with one trim per polarity.
     - The ``cpdac`` bench prints the trimmed gain error of each polarity and the UP/DN mismatch over five mismatch samples at every corner, and the ``cpdac`` configuration holds the drawn block's UP/DN mismatch within ±5 % over five samples at every corner (row ``updn_mismatch``, extracted).
   * - DR9
     - The divider was sized for 960 MHz, but acquisition drives the ring faster and a 2/3 cell that drops cycles rails ``vctrl``.
     - blocks lock_corners
     - Every divider cell works to the ring's top frequency plus 10 %; the divider restarts on a reference edge; an overspeed check forces a re-search.
     - The short divider run at 1.4 GHz at tt (``benches/divider_tb.sp``), the ``vco`` bench's speed check at 1.12 times the top band at ratio 11 at every corner and temperature end, and the logic bench's overspeed case. The ``divider`` bench's crossing row counts every ratio from 8 to 22 and the 15/16 crossing right at 1.10 times the top band at band 63 and VDD − 0.3 V, up to 2538 MHz at ff, 1.26 V, −40 °C and 2523 MHz at 125 °C, since a keeper holds the second-stage node of ``div23`` that drooped in long clock-high phases at ff and 125 °C (note Divider: second-stage droop at ff, 125 °C). A transistor run of the overspeed path at ff_cold was built but did not finish (note Overspeed path on transistors).
   * - DR10
     - The requantization closed form used the exponent of the other arrangement, 18 dB off at 1 MHz.
     - blocks requant_psd
     - Exponent 2·3 for a third-order requantizer of the accumulated error.
     - The model bench's requant_psd row at every corner.
   * - DR11
     - Phase margin was stated without the R3-C3 pole.
     - margin
     - The loop table carries 61° and 2.03 MHz with R3-C3, and the gain budget of DR5.
     - ``loopfilter`` is built to the loop table, and the model bench's phase_margin row holds every corner.
   * - DR12
     - The transistor loop may need 13 to 40 minutes a corner.
     - CI time
     - Time a short slice first and keep the two-run form ready.
     - The first 300 ns of the transistor loop were timed at tt (811 CPU s), so the loop bench runs in the two-run form (``doc/notes/loop-run-time.md``), and each run prints its CPU time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Ratios 14 to 18 around N = 16: the bypassed fourth 2/3 cell keeps counting, so a 16 that follows a run of 15 can end after 8 VCO periods.
     - blocks lock at 675 to 875 MHz
     - A set input holds the fourth cell at the start of a full cycle while it is bypassed.
     - Row ``divider_crossing`` (bench ``divider``): 15, 16, 15, 15, 16, then 17 to 22 and 8 to 14, on a clock 1.10 times the top band that the bench measures, at every corner and both temperature ends, 0 of 18 periods wrong in all six cases (schematic, ``signoff sim`` at 75395c6). The planted fault ``divider_set`` frees the fourth cell and fails the row and its typical-corner copy ``divider_crossing_typical``, by which the sign-off judges it, with 1 of 18 periods wrong at tt at both ends (six of six cases failed with the earlier five-period sequence). ``make divider-run`` at tt and 1.4 GHz covers 1 to 4 bypassed periods, with 0 of 32 periods wrong.
   * - SR2
     - ``residue`` is read from ``vcp`` while C2 discharges through R1 and R3, so UP charge and DAC charge decay by different amounts before the strobe, and the trim settles 8 to 13 % off.
     - blocks dac_gain_error
     - Switches isolate R1 and R3 from ``vcp`` from before the first PFD edge until the strobe, so C2 holds the net charge.
     - ``chargesense`` and the ``iso`` switches of ``loopfilter``. The loop bench's transistor run checks every ``az``, ``iso`` and strobe edge of its sample cycle against the ring edge that launches it and reads the comparator's residue. The ``cpdac`` bench's nominal runs put one positive and one negative net charge through the comparator at the converged codes.
   * - SR3
     - Opposite gain errors of the two trims leave a residue 0.1(|s| - 1/3) that the type-II loop's phase shift hides from both.
     - blocks dac_gain_error
     - Each update is also multiplied by sign(|s| - 0.29), the median of |s|.
     - Around the model, the logic bench's ``opposite_trim_errors`` case. On transistors, the ``cpdac`` bench trims each polarity on its own, and its mismatch samples give the two polarities unequal errors.
   * - SR4
     - After a long standby at 125 °C, 1 nA of leakage moves ``vctrl`` by 1.9 % in frequency, which takes longer than 2 us to settle.
     - blocks relock
     - The locked ``vctrl`` is stored as a tap code and the filter is driven to that tap throughout standby.
     - The logic bench's ``standby_and_wake`` case and the model bench's relock row, with the filter driven to the stored tap through standby.
   * - SR5
     - At a zero fraction ``s`` stays near zero while ``c`` still toggles, so residue·sign(c) is -1 whatever the gain and both trims run to their lower end.
     - blocks dac_gain_error, sets cal_fail on a good part
     - The update's polarity is taken from s instead of c, and both trims hold while the fraction is zero.
     - Around the model, the logic bench's ``integer_then_fraction`` case. On transistors, the ``cpdac`` bench runs the LMS RTL at N = 15.0 from the converged trims with decisions built from each sample's pulse charges, and ``integer_trims_held`` shows that both trims hold.
   * - SR6
     - After a two-cycle slip the running edge-count difference stays at 2, so lock is never declared again.
     - blocks status
     - While unlocked, the difference is reset and the 64-cycle window restarts whenever it leaves ±1; ``lock_lost`` stays sticky.
     - The logic bench's ``slip_ahead`` and ``slip_behind`` cases.

Review of the first loop
------------------------

The first loop was rerun on a clean clone at its three corners and its ring deck at the temperature ends and passive crossings. The plan was then changed and reviewed once more by reading and closed-form calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - Band 63 reached only 784 MHz at ss, 1.14 V, -40 °C, wcs, and band 0 started at 919 MHz at ff, 1.26 V, 125 °C, bcs. The ring's current came from rhigh in the V-to-I and the bias, so the frequency moved 4.6 times over temperature and passives.
     - blocks range_low, range_high
     - Ring current from rppd (a Vgs over rppd for the fixed part, a wide follower over rppd for the tuning part), stronger starving, bank sized from the temperature ends, and keepers that hold the plates of the off band capacitors, which otherwise drift for hundreds of nanoseconds after ``en``.
     - The ``vco`` bench at every corner and at -40 and 125 °C (rows range_low, range_high, band_overlap). All six cases pass: band 0 starts at 216 to 433 MHz and band 63 ends at 1157 to 2263 MHz, with at least 6.4 % overlap.
   * - DR14
     - ``icp`` sat at 6 to 15 for Kvco of 310 to 600 MHz/V, so one step moved the loop gain by up to 17 %.
     - blocks bandwidth
     - ``icp`` is 6 bits with 50 uA at code 32, so the highest Kvco lands at 16 or more and the lowest below 63.
     - ``benches/cpdac_tb.sp`` at codes 16, 32 and 63. The model bench's bandwidth rows with the code that the logic's gain measurement picks.
   * - DR15
     - The count and the correction sign of the ten transistor cycles were printed but held by no row.
     - a miscounting divider would pass
     - Rows ``lock_count`` and ``lock_correction`` at every corner.
     - The loop bench at every corner.
   * - DR16
     - ``iso`` on every cycle raises the proportional gain by about 1.6 and takes the margin to about 47° at 500 MHz.
     - blocks bandwidth, phase_margin
     - ``iso`` on one reference cycle in 32, chosen pseudo-randomly; the LMS updates only on those.
     - The logic drives ``sample`` one cycle in 32 from a pseudo-random sequence (``tb_lms_trim``), and the divider makes ``iso`` from it. The model holds those cycles in its time-domain loop and as a mean in its sampled loop, so the bandwidth and margin rows include them, and ``tests/test_linear.py`` sets ``iso`` on every cycle against the closed-form estimate. One cycle in 32 adds about 3 % of loop gain, not 1 %, because the filter stands still for the whole cycle, so R1 and R3 are drawn at 31/32 of their values.
   * - DR17
     - Kvco counted at taps VDD/8 apart over 32 cycles was uncertain by ±14 %.
     - blocks bandwidth
     - Count at the two ends of the control window (taps 0 and 255 of the ladder) over 64 cycles.
     - ``tb_gain_divider`` and ``tb_sequencer``. The model bench's bandwidth rows mirror the logic's rule.
   * - DR18
     - A 10 mV standby tap could leave 0.6 % of frequency error at the fast corner, more than 2 us of relock.
     - blocks relock
     - An 8-bit tap ladder of 1.76 mV steps across the control window, and a binary search of the tap by 128-cycle counts before standby.
     - ``benches/loopfilter_tb.sp`` (ladder steps), the logic bench's standby case, and the relock row of the model bench at every corner.
   * - DR19
     - With the difference reset while unlocked, a loop with the ring 1 % off was declared locked again after every slip.
     - wrong status, missed recovery
     - A second slip in the same direction within 1024 reference cycles keeps ``locked`` low and forces a re-search.
     - ``tb_lock_detect`` and the logic bench's ring_held_off case.
   * - DR20
     - The settling run and the transistor run started from different phase errors and neither could be set against the model.
     - blocks step_agreement
     - The model runs each run's own preset and first phase error, with its logic held in reset for the divider's first edge as the cosimulated logic is, and the larger RMS difference of the ``vctrl`` trajectories is the figure.
     - The loop bench's ``step_error_pct`` at every corner: 4.2, 8.1 and 7.0 % at tt, ss_hot and ff_cold in the ``.ci/run`` of the README.

Review of the calibration
-------------------------

The landed design was rerun on a clean clone, and the sign-LMS was run around the model against an exact DAC, where the answer is known. The plan was then changed so that the trim converges on charge, without bias, and reads the comparator in time. Findings of our own runs that follow from a review finding carry its number with a letter (DR27a, DR28a).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - ``dac_gain_error`` was judged on DC currents. At the trims that the LMS reached against DC currents, the charge gain error of short pulses was 5.81 % at ff_cold while the row showed 3.64 %.
     - the row passed on a figure it does not name
     - The row's figure is the charge gain of M_DAC-period pulses against pump pulses, measured directly at trims converged against decisions built from each sample's transistor pulse charges and its comparator offset.
     - The ``cpdac`` bench at every corner with its five samples (row dac_gain_error). It misses 5 % at some samples, which stands in ``signoff/pending`` with three recorded attempts.
   * - DR22
     - Around the model with an exact DAC the first LMS settled 5 and 2 steps strong and wandered about ±2 steps.
     - eats dac_gain_error and the residue line of the jitter budget
     - The bias came from the cycles kept where c and s shared a sign and from the loop's phase response to earlier pulses. The weight now splits 2e[n−1] − e[n−2] at its median within the polarity of s, every cycle of a polarity counts, and the step falls from the acquisition step to 2^1 for tracking.
     - ``make lms-sweep`` on the bit-exact Python copy around the loop model (exact DAC at fractions near 0, 0.25, 0.5 and −0.5 at both ends of the ratio range and both M_DAC settings, gains of 0.85 to 1.15), and the logic bench's gain cases. The cases at N = 19.2 and the logic bench's gain cases miss, which stands in ``signoff/pending``.
   * - DR23
     - The residue was read at the next divider edge, and the comparator decided 5.41 ns after the strobe at ss_hot, which left under 0.6 ns at M_DAC = 4 and a ratio of 9.
     - wrong residues at low ratios, biasing the trim
     - The comparator holds its decision, and the logic reads it at the second divider edge after the strobe (E+3 for a sample chosen at edge E).
     - The ``chargesense`` bench at every corner, at M_DAC = 4 with a ratio of 9 near 500 MHz and at the top band (rows comparator_read_margin, comparator_pulse_margin, comparator_decisions and comparator_hold), ``tb_lms_trim`` and the loop bench's residue check at E+3.
   * - DR24
     - Skipping a sample on its following ratio selects on s and would leave ``trim_up`` about 5 % weak with a comparator offset of 0.4 LSB.
     - blocks dac_gain_error
     - Sample positions come from the pseudo-random sequence alone, drawn from the first 30 of each block of 32, so chosen edges are at least three apart and no sample is skipped.
     - ``tb_lms_trim`` (spacing and the positions' source) and the sweep's cases at M_DAC = 4.
   * - DR25
     - One decision is dithered by about 1.3 LSB of requantization error, so a short case seeded at the exact code could pass a 3-step bias.
     - the cases could pass a biased LMS
     - Each case runs at least ten of its measured time constants and is judged on the mean trim over its second half, within one step by two batch standard errors. Long sweeps run on a Python copy that equals the RTL edge by edge.
     - ``tests/test_lms.py`` (Icarus against the Python copy at every edge, through the step's gears and into ``cal_fail``) and ``make lms-sweep``.
   * - DR26
     - A DAC 20 % weak needs code 63.25, beyond the trim's range.
     - a known-answer case there would fail or accept ``cal_fail``
     - Known-answer gains of 0.85 and 1.15. The 0.8 case checks only that both trims run to their end and ``cal_fail`` is set with the loop still locked.
     - The logic bench's ``gain_beyond_reach`` case and the sweep's gain cases.
   * - DR27
     - With ``en`` low the ring still drew 263 µA at tt, 230 µA at ss_hot and 305 µA at ff_cold on its own supply, because MP2 kept mirroring twice the V-to-I and fixed currents into MOFFN, and those legs kept running.
     - standby saves no power
     - A PMOS switch in MP2's drain (MSW) opens with ``en`` low, and the V-to-I, the fixed current and the Vth reference open at their ends as well. vk, og and vbp0 are parked at vdd, a small capacitor from ``enb`` kicks og near its level on wake, one from ``en`` returns the charge that M1 draws from ``vctrl``, and only the amplifier's tail mirror runs, so the ring draws 2.1 to 13.4 µA. It wakes to 0.02 % in 11.4 to 20.1 ns against 5.9 to 12.4 ns with the legs on, inside the wake state (``vco_wake_time`` in ``signoff/pending``). The strong tap ladder runs only while ``pre`` is high (precharge, band search, the gain counts and the standby tap search), and in standby a copy of the ladder at a hundredth of its current holds the R1–C1 node while ``pre`` and ``pfd_en`` are both low, at 11 to 16 µA in place of 0.7 mA.
     - The vco bench's wake runs at every corner (``ring_standby_b0_ua`` and ``wake_ns``), and the loop bench's standby run of the whole core at every corner (row standby_current), the ``filter`` bench at every corner (rows standby_tap_error and holder_current: the held tap within 1.1 mV, 0.068 % of frequency, of the strong ladder's tap after 2 ms), and the model bench's relock row with the holder's measured resistance and voltage. The loop bench's standby and wake runs by hand (schematic) give the core 0.085, 0.094 and 0.075 of its locked current at tt, ss_hot and ff_cold with the ring's legs still on (row standby_current), with the divider, counter and DAC drive on the switched rail of ``railswitch`` and the pump's and comparator's currents stopped with ``en``, and the pump back within 1 % in 300 ns at most, inside the 420 ns of the wake state.
   * - DR27a
     - With the kit's mismatch the strong ladder's single-unit offset resistors RP and RQ moved every tap by 2.6 mV rms, so the weak holder's tap missed the strong one by up to 5.7 mV.
     - blocks standby_tap_error
     - RP and RQ are four units of 1 x 20.62 µm. The spread is now about 1.1 mV rms, and one of fifteen samples still misses 0.15 %.
     - Row holder_mismatch, five fixed-seed samples of the ``filter`` bench at each corner.
   * - DR28
     - At ss_hot the filter's precharge settled to 2.5 mV of tap 255 from 0 V in 366 ns, and at ss, 1.14 V, −40 °C in 382 ns, while the sequencer held precharge for 17 reference cycles (340 ns).
     - the loop can close before the filter reaches its tap, which lengthens acquisition
     - The sequencer holds precharge for 25 reference cycles (500 ns), 31 % over the slowest settling found.
     - The ``filter`` bench at every corner, which reads the hold from the RTL constant and judges it against the slower of the settling from 0 V to tap 255 and from vdd to tap 0 (row precharge_margin, 20 % at least), and ``make crossings``, whose loopfilter limit is the same hold less 20 %. In ``signoff sim`` of the bench at 84898c8, and by hand for the crossing (schematic), the margin was 86.9 %, 36.8 % and 158 % at tt, ss_hot and ff_cold, and 30.8 % at ss, 1.14 V, −40 °C.
   * - DR28a
     - With the hold of 500 ns the precharge still took 366 ns at ss_hot and 382 ns at ss, 1.14 V, −40 °C, against the plan's 300 ns. The PMOS pass devices finished the upper taps alone and made 45 % of the source resistance on C1.
     - misses the plan's precharge time
     - The pass devices are wider (MP6 and MN6 60 µm, MPB 120 µm, MNA, MPA and MNB 40 µm), with the ladder and its current unchanged. The precharge settles in 277 ns at ss_hot and 264 ns at ss, 1.14 V, −40 °C.
     - The ``filter`` bench at every corner (row precharge_margin) and ``make crossings`` for the loopfilter, whose plan limit is 300 ns.
   * - DR29
     - Clean-clone runs took 202 to 236 CPU minutes and 41 to 46 minutes on 8 cores before the flow and the charge trim went in, and 426 CPU minutes and 66 minutes at df85584 after them and standby, against 200 CPU minutes and 60 minutes. The settling run alone took 1,368 to 1,420 CPU s a corner.
     - CI time
     - Time that no figure needs is cut, with every bench, row, corner, sample and fault kept. The loop bench searches from the corner's band with its neighbours and fit points side by side, runs the standby, wake and model block decks beside the settling and transistor runs, and steps the standby and wake runs at 200 ps, so a corner's chain is its search and settling run. The divider's top-band ring run is stepped for its corner's top band, and the holder fault is judged by a typical-corner row as the divider and DAC sign faults are. The flow holds back Metal2 in global routing and skips the reports that no row reads. The settling run's step limit and ``trtol``, and ``trtol`` in the transistor run, were tried and not taken, because they moved the ring's phase beyond the runs' resolution.
     - The project's ``ci_cpu_minutes`` row in ``signoff/pending``, with the CPU by bench of each clean-clone ``.ci/run`` and the trials in the CI CPU note and the flow's CPU note.
   * - DR30
     - ``check_correction_right`` compared ``vctrl`` at the first and last divider edges. At tt and a fraction off the CI point it read −0.24 mV while the ring's lag fell from 964 to 343 ps over nine cycles, because ``vctrl`` carries 4 to 9 mV of pump and DAC ripple against a correction of a few mV.
     - ``lock_correction`` could fail a loop that corrects, or pass one that does not
     - The row reads C1 of the loop filter across both plates, as cycle means over the divider cycles from the second edge, and passes only when C1 moves by at least 0.2 mV in the sign of the ring's mean lag and the lag's least-squares trend does not grow by more than 2 ps a cycle. The last divider edge is read only against a reference edge inside the run.
     - ``correction()`` in ``benches/loop.py`` with its known-answer tests in ``tests/test_loop.py`` (a correcting and a non-correcting loop under 6 mV of ripple, both signs of lag, a shrinking lag with a still C1, and a case the old reading got wrong), the ``loop`` bench's transistor run at every corner (row lock_correction), and ``make loop-ratios`` at 10.25, 12.68, 15.31, 17.63 and 19.2 at tt, every one met (``doc/loop-ratios.md``).
   * - DR31
     - The sequencer raised ``pfd_en`` with the divider's release, so the PFD missed that reference edge and the lone first divider edge drove DN for about 19 ns.
     - relock
     - ``pfd_en`` rises one edge earlier (state ARM).
     - Row closure_first_error.
   * - DR32
     - The starving chain's mirrors and amplifier ran at 2 to 160 µA; their noise on ``vbn`` and ``vbp`` moved all three stages together, and the ring term left it out.
     - jitter
     - Seven times the chain's current.
     - Row ring_jitter.
   * - DR33
     - At ``mdac4`` = 1 the NMOS switch MSM2 barely conducted at the ``psrc`` diode, so the source cells carried 1.58 times their charge.
     - gain error at M_DAC = 4
     - A transmission gate.
     - Row mdac4_source_ratio.
   * - DR34
     - M1's wider gate added 0.25 pF to C3: 50.7° at ss, −40 °C. The transistor run woke the core from ``en``, leaving ``vctrl`` 4 mV low.
     - margin; step agreement
     - C3 11.2 µm square; the run starts awake.
     - Rows phase_margin_temperature_ends, step_agreement.
