# runtilesynth

runtilesynth is the clock synthesizer of one tile of a many-tile accelerator. It is a delta-sigma fractional-N charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C) that multiplies a 50 MHz reference by 10.0 to 19.2 to give 500 to 960 MHz from a banded three-stage ring. The fractional modulator's accumulated quantization error is requantized to 1/32 of a ring period and cancelled by a segmented current DAC on the pump node, which lets the loop run at 2 MHz bandwidth.

The analog core locks in ngspice at the three corners. The pump with the DAC's output stage (`cpdac`) is drawn in Magic, signed off for DRC and LVS in its own configuration, and simulated from its extraction in every bench that holds it; the other leaves are schematics. The logic searches the band, measures the ring's gain and sets the pump code, closes the loop, detects lock and slips, trims the DAC gain by sign-LMS and holds the filter at a stored tap in standby. On one reference cycle in 32 the filter parts C2 from the rest, and an auto-zeroed comparator (`chargesense`) gives the trim the sign of that cycle's net charge. The sampled model takes its parameters from block simulations at each corner and gives the loop's bandwidth, margin, jitter, relock and frequency-step figures. Still to come, and listed in `signoff/pending`: the trim converging against the comparator on transistors (it converges against measured currents so far), the logic's routed netlist and the divider's crossing row.

```
 ref ──►┌─────┐ up,dn ┌──────────────────┐ vcp ┌────────────┐ vctrl ┌───────────┐  ┌────────┐
 50 MHz │ pfd ├──────►│ cpdac            ├────►│ loopfilter ├──────►│ vco       ├─►│ outbuf ├─► clk_out
        └──┬──┘       │ pump + replica   │     │ R1 C1 C2   │       │ 3 stages  │  └────────┘   200 fF
     lead  │  ▲       │ + DAC out stage  │     │ R3 C3, pre │       │ 64 bands  │
           │  │       └────▲───────▲─────┘     └────────────┘       └─────┬─────┘
           │  │ div        │src/snk│ icp,trim                             │ vco_out
           │  │       ┌────┴───┐   │                                      │
           │  │       │ dacdrv │◄──┼──── dac_pulse (M_DAC ring periods) ◄─┤
           │  │       └────▲───┘   │                                      │
           │  └────────────┼───────┼──── divider (4 TSPC 2/3, 8..31) ◄────┤
           │               │ code  │             ▲ p[4:0]     vcocount ◄──┘
        ┌──┴───────────────┴───────┴─────────────┴──┐
        │ logic: modulators, encoder, sequencer,    │◄── APB (ref)
        │ band search, gain measurement, lock       │
        │ detect, sign-LMS, registers               │
        └───────────────────────────────────────────┘
 bias (beta multiplier, k·VDD/R_ref pump reference) feeds cpdac, vco and chargesense.
 chargesense (auto-zeroed comparator on vcp) gives the sign-LMS its residue on sample cycles,
 when the divider's iso parts C1 and R3 from vcp.
```

## Results

The figures of the benches (`vco`, `model`, `loop`, `cpdac`, `logic`, `reset`) come from one `.ci/run` on a clean clone at 6cc9d32, which runs `signoff run` whole on `signoff/cpdac.toml` and `signoff/runtilesynth.toml`. In that run every bench that holds `cpdac` simulated the project's capacitance-only extraction of its drawn layout (merged back into m), and the other leaves their schematics with the kit's junction areas and estimated wire loads. Model figures take their parameters from those simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise, with the reference taken as ideal.

| Figure (row) | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency of band 0 at -40 / 125 °C (`range_low`) | 304 / 319 MHz | 216 / 229 MHz | 420 / 433 MHz | 500 MHz at most | bench `vco` | schematic |
| Highest frequency of band 63 at -40 / 125 °C (`range_high`) | 1625 / 1639 MHz | 1157 / 1164 MHz | 2250 / 2263 MHz | 960 MHz at least | bench `vco` | schematic |
| Smallest band overlap at -40 / 125 °C (`band_overlap`) | 13.8 / 7.0 % | 13.1 / 7.0 % | 13.6 / 6.4 % | 5 % at least | bench `vco` | schematic |
| DAC-to-pump gain error after the trim, five mismatch samples (`dac_gain_error`) | 2.61 to 3.62 % | 2.73 to 3.77 % | 2.58 to 3.62 % | 5 % at most | bench `cpdac` | extracted `cpdac`, DC currents, trim against measured currents |
| Trims reached, nominal run (`trim_up`, `trim_dn`) | 28, 29 | 32, 30 | 23, 25 | | bench `cpdac` | extracted `cpdac` |
| Charge gain error of short pulses at those trims, nominal run | 2.05 % | 2.62 % | 5.81 % | (5 %, not a row) | bench `cpdac` | extracted `cpdac` |
| UP against DN at mid-window, nominal run | +0.27 % | -1.61 % | +2.84 % | | bench `cpdac` | extracted `cpdac` |
| Comparator checks with the charge's sign, of two | 2 | 2 | 2 | | bench `cpdac` | extracted `cpdac`, schematic comparator and filter |
| Reference spur (`ref_spur`) | -61.3 dBc | -60.0 dBc | -62.3 dBc | -35 dBc at most | bench `cpdac` | extracted `cpdac`, ring gain measured at the corner |
| UP against DN at mid-window and code 32, five samples (`updn_mismatch`, configuration `cpdac`) | -0.62 to +0.61 % | -1.32 to -0.30 % | +0.39 to +1.78 % | ±5 % | `signoff run signoff/cpdac.toml` | extracted `cpdac` |
| Closed-loop bandwidth, lowest and highest of 500, 730, 960 MHz (`bandwidth`) | 1.84 and 2.33 MHz | 2.22 and 2.26 MHz | 2.06 and 2.44 MHz | 1.4 to 2.6 MHz | bench `model` | model, sample cycles included |
| Phase margin, lowest (`phase_margin`) | 59.7° | 59.2° | 60.5° | 55° at least | bench `model` | model |
| Integrated jitter 10 kHz to 25 MHz, worst of the three outputs (`jitter`) | 8.08 ps | 8.40 ps | 9.11 ps | 15 ps at most | bench `model` | model, estimate |
| Relock after 1 ms of standby (`relock`) | 1.16 us | 0.92 us | 1.02 us | 2 us at most | bench `model` | model and RTL |
| 10 % frequency step with re-search (`frequency_step`) | 8.32 us | 7.46 us | 7.90 us | 10 us at most | bench `model` | model and RTL |
| Fractional spur (`fractional_spur`, stretch) | -51.2 dBc | -54.9 dBc | -48.1 dBc | -40 dBc at most | bench `model` | model |
| Mismatch spectrum against its closed form (`mismatch_psd`) | 0.90 dB | 0.91 dB | 0.82 dB | 2 dB at most | bench `model` | model |
| Requantization spectrum against its closed form (`requant_psd`) | 0.25 dB | 0.25 dB | 0.25 dB | 2 dB at most | bench `model` | model |
| Frequency error over the last us at 960 MHz, settling run (`lock_typical`, `lock_corners`) | 34 ppm | 36 ppm | 22 ppm | 100 ppm at most | bench `loop` | extracted `cpdac`, ring and divider behavioural |
| Divider periods of the transistor run that differ from the issued ratio (`lock_count`) | 0 of 9 | 0 of 9 | 0 of 9 | 0 | bench `loop` | extracted `cpdac`, schematic others |
| `vctrl` moves against the ring's mean lag in the transistor run (`lock_correction`) | yes (+9.5 mV) | yes (+11.3 mV) | yes (+1.9 mV) | must | bench `loop` | extracted `cpdac`, schematic others |
| Sample cycle of the transistor run: edges in place, residue | yes, 1 | yes, 0 | yes, 1 | | bench `loop` | extracted `cpdac`, schematic others |
| Model against transistors, larger of settling run and transistor run (`step_agreement`) | 4.4 % | 9.8 % | 8.7 % | 20 % at most | bench `loop` | model against extracted `cpdac` |
| Analog supply power locked at 960 MHz (`power`) | 2.03 mW | 1.72 mW | 2.61 mW | 22 mW at tt with the logic | bench `loop`, transistor run | extracted `cpdac`, logic not included |
| Failing cases of the logic bench (`logic_bench`) | 0 of 20 | | | 0 | bench `logic` | RTL around the model, plan parameters |
| Logic outputs unknown after reset (`logic_reset`) | 0 | | | 0 | bench `reset` | RTL |

The `cpdac` bench converges the trims against the pump and DAC currents that it measures at DC on each sample's transistors, not against the comparator at every sample cycle, because one sample cycle through the comparator costs about 55 CPU seconds and the trims need about 900 of them. `dac_gain_error` is judged on the DC current gain at the trims reached. The charge gain of short pulses at the same trims is measured in the nominal run of each corner and reaches 5.81 % at ff_cold, so the trim's target is not yet the charge that the loop sees. The trims also settle about 3 % strong at every corner and sample, which is not traced. All three stand in `signoff/pending`.

### Schematic and extracted `cpdac`

| Figure at tt | Schematic `cpdac` | Extracted `cpdac` |
|---|---|---|
| Pump current at code 32, UP and DN | 50.9 and 51.1 uA | 50.93 and 51.07 uA |
| DAC gain at trim 32, sinks 8 / 39 LSB | +3.3 / +4.3 % | +6.52 / +3.76 % |
| DAC gain at trim 32, sources 8 / 39 LSB | +3.7 / +2.1 % | +2.84 / +2.37 % |
| UP against DN at mid-window and code 32 (deck of the `cpdac` configuration, no mismatch) | -0.26 % | -0.26 % (flat extraction) |
| Frequency error over the last us, settling run | 31 ppm | 34 ppm |
| Model against transistors (`step_agreement`) | 4.2 % | 4.4 % |
| Analog supply power locked at 960 MHz | 1.89 mW | 2.03 mW |

The pump and DAC rows are `benches/cpdac_tb.sp` run by hand on the schematic and on the merged extraction (`doc/notes/layout-cpdac.md`), and the mismatch row `benches/cpdac_row.sp` run by hand without mismatch (the layout note). The loop rows of the schematic column come from the `.ci/run` at edb985b, before the filter's iso switches, the comparator and the divider's sample-cycle cells existed, and those of the extracted column from the `.ci/run` at 6cc9d32, which has all three, so the loop rows differ by more than the layout.

The vco bench runs each corner at -40 and 125 °C. The model bench measures the ring (bands 0, 16, 32, 48 and 63 at three control voltages, the others interpolated in 1/f), the pump, the DAC gain by polarity and its trim step, the filter, the tap ladder, the standby leakage, the ring's impulse sensitivity from 20 charge kicks in each of two bands (24 and 51 at tt) and the device noise of ring, pump and DAC by `.noise`, all at the corner. It assumes a PFD reset pulse of 300 ps, three equal ring stages, and a DAC gain error of 5 % after the trim. ss_hot and ff_cold figures of the ladder and the pump come from the same decks run with that corner's models, supply and temperature.

Jitter by source at tt (bench `model` in the `.ci/run` at 6cc9d32, model, estimate from simulated sensitivities and device noise):

| Source | 500 MHz | 730 MHz | 960 MHz |
|---|---|---|---|
| Ring | 5.27 ps | 4.26 ps | 4.65 ps |
| DAC pulse width | 3.99 | 2.25 | 1.02 |
| DAC device noise | 3.33 | 2.85 | 2.16 |
| Modulator residue after cancellation, 5 % gain error | 2.32 | 1.90 | 1.15 |
| Pump device noise | 1.76 | 1.58 | 1.26 |
| Requantization | 1.45 | 1.19 | 0.72 |
| Total | 8.08 | 6.24 | 5.54 |

Phase noise by source at 960 MHz, tt (bench `model` in the `.ci/run` at 60be851, before the sample cycles, the comparator and the drawn pump; model, estimate from simulated sensitivities and device noise):

![phase noise](doc/plots/phase_noise_960_tt.png)

Ring tuning at the three corners and both temperature ends (`python3 benches/tuning.py --corner tt,ss_hot,ff_cold --temps=-40,125`, on the ring with its plate keepers, schematic):

![tuning](doc/plots/tuning_corners.png)

The loop bench (`benches/loop.py`, bench `loop`) runs in the specification's two-run form, because a single transistor run of 2.6 us would take about two hours a corner (see `doc/notes/loop-run-time.md`). Before either run it finds the band nearest 960 MHz in the middle of the control window, measures the ring's gain there and the pump current at code 32, and sets the pump code so that Icp·Kvco/N matches the plan's 50 uA and 300 MHz/V (26, 38 and 16 at tt, ss_hot and ff_cold). It then runs in 32 to 38 CPU minutes a corner.
- The settling run keeps bias, PFD, pump with DAC, DAC drive and filter as transistors, with the ring and the divider behavioural in the phase domain (a parabola fitted to three transistor runs of the ring at the preset band). It starts with the divider's first edge 2.1 ns late, settles for 1.5 us (1.16 to 1.30 us to within 50 ps) and is measured over the last 1 us.
- The transistor run holds every block as transistors, with the logic in d_cosim, for ten reference cycles, started in lock with the divider's first edge 0.96 to 1.54 ns late. The two runs go side by side.
- The model then runs from each run's own preset and first phase error, with the ring fit and pump of the bench and the DAC gains and filter values measured at the corner, and `step_error_pct` is the larger RMS difference of the `vctrl` trajectories in percent of the run's peak excursion. The model holds its logic in reset for the divider's first edge, as the cosimulated logic does (`doc/notes/loop-model-start.md`).

Both runs start 25 ns after `en`, because the ring holds its frequency to 0.02 % from about 10 ns on (the ring deck of the loop bench run for 400 ns at each corner, schematic). Before the band capacitors' plates got their keepers, the ring drifted by up to 0.35 % over the first 300 ns in the same deck and the transistor run missed `lock_correction` at ss_hot (`doc/notes/vco-reference-settling.md`).

The relock figures rose from 0.50 to 0.62 us to 0.84 to 1.08 us when the ring got its keepers, with the same logic and model. We have not traced why, and they stay within the 2 us limit.

Lock transient at tt (bench `loop` in the `.ci/run` at 6cc9d32, settling run and transistor run, extracted `cpdac` and schematic others, plotted by `benches/plot_loop.py`):

![lock transient](doc/plots/lock_tt.png)
### Cancellation on transistors

`make loop-nodac` runs the same loop with the DAC held at zero (`cancel_en` low in the logic). The runs below were made on the first ring, before the ring's current was moved to rppd, and have not been repeated since. Both are the settling runs of `make loop` and `make loop-nodac` at tt, so the pump, the DAC and the filter are transistors. The ring's time error is taken at each reference edge over the last microsecond, after a quadratic fit has taken out the settling tail. These are noiseless runs, so the figures are the deterministic quantization residue, not random jitter.

| Settling run at tt | DAC acting (`make loop`) | DAC held at zero (`make loop-nodac`) |
|---|---|---|
| Ring time error, RMS about the settling tail | 2.7 ps | 7.7 ps |
| Change of the ring time error from one reference cycle to the next, RMS | 3.1 ps | 12.6 ps |
| `vctrl` peak to peak | 3.4 mV | 6.0 mV |

The frequency error over the last microsecond is set by what is left of the settling tail of the 2 ns start, not by the quantization residue, so it does not improve with the DAC. The transistor runs of the same two make targets count every period right in both cases.

## Getting started

Two commands on a fresh machine of this kind do all the set-up:

    make loop       # the tt loop in the two-run form, with the lock-transient plot in build/loop/lock_tt.png
    make test       # the project's tests: pytest of the bench measurements, and the RTL testbenches in Icarus

Both install the Python packages of `requirements.txt` first. `make signoff` runs the sign-off, and `.ci/run` does what CI does: build, test, and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. One `.ci/run` on a clean clone at 6cc9d32 took 46 minutes on 8 cores and 236 CPU minutes in all (14,190 s of user and system time), which is over the 200 that a smaller machine needs to finish within CI's two hours (listed in `signoff/pending`). The loop bench took 135 of them, the vco bench 32, the cpdac bench about 30, the model bench 27 and its planted fault 9 (`doc/notes/ci-cpu-time.md`). That run ended in SIGNOFF FAIL: `signoff/cpdac.toml` passed, and in `signoff/runtilesynth.toml` every failing row was on the pending list, but the planted DAC sign fault was not caught, because the model bench under the fault stopped on a figure that an ngspice warning had split in its log. 3a9ab22 keeps ngspice's stderr apart from the printed figures. A second `.ci/run` on a clean clone at 3a9ab22 ended in SIGNOFF OPEN with exit 0: `signoff/cpdac.toml` passed, 21 of 24 rows of `signoff/runtilesynth.toml` passed with the three logic-flow rows pending, both planted faults were caught, and it took 41 minutes and 202 CPU minutes (12,140 s), still just over the 200.

Other targets: `make loop-nodac` (DAC held at zero), `make tuning` (tuning curves at one corner, `CORNER=ss_hot` for another), `make divider-run` (the divider's ratio sequence across 15/16 at 1.4 GHz), `make dev-loop` (the behavioural development loop, not part of the IP), `make netlist` and `make rtl`.

`make crossings` runs each block's bench once at the six crossings of the corners that the signed-off three leave out (slow and cold, fast and hot at 1.14 V, passives against transistors at both temperature ends), outside CI. Its figures and misses are in `doc/crossings.md`.

## Tools

The project needs these tools, which this kind of machine carries:
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is where the design stands now.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, and d_cosim with Icarus Verilog.
- xschem with the kit's xschemrc, for the leaf netlists.
- Icarus Verilog for the RTL testbenches, and Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb (installed from `requirements.txt`).
- Yosys for a synthesis check of the logic (`make rtl-synth`).
- Magic with the kit's tech files, which draws `cpdac` from `layout/cpdac.tcl` and extracts it (`make layout`, `make extract`, both part of `make build`). signoff's DRC runs the kit's KLayout deck and its LVS runs netgen.
- KLayout, for the layout plot only (`layout/plot_cpdac.py`), which CI does not rebuild.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaves: bias, pfd, cpdac, dacdrv, chargesense, loopfilter, vco, outbuf, div23, div23_first, tspc_dff |
| `layout/` | the Magic script that draws `cpdac`, its extraction script, the merge of the drawn units back into m, and the plot script |
| `netlist/` | hand SPICE above the leaves: the divider, the cycle counter and the core |
| `rtl/` | loop logic in SystemVerilog: registers, sequencer, ring counts, gain division, lock detection, sign-LMS, modulators, encoder, ratio decode, domain crossings and the top `synth_logic` |
| `model/` | the sampled loop model in Python: parameters, block measurements, bit-exact modulators, the loop between events, the analog half for cocotb, loop gain, noise and spectra |
| `benches/` | the benches of the configurations (`vco.py`, `model_bench.py`, `loop.py`, `cpdac.py`, `logic.py`, `reset.py`, `cpdac_row.sp`), block testbenches, cosimulation wrappers, the development loop in `dev/` |
| `tb/` | self-checking RTL testbenches, and the cocotb bench of the whole logic around the model in `cocotb/` |
| `tests/` | pytest of the measurements and the model, with inputs in `cases/` and the planted faults in `faults/` |
| `signoff/` | the configurations (`runtilesynth.toml` of kind models, `cpdac.toml` of kind analog for the drawn block), the locked limits and the pending list |
| `doc/` | datasheet, register map, design review, design notes and plots |
