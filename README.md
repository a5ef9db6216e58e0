# runtilesynth

runtilesynth is the clock synthesizer of one tile of a many-tile accelerator. It is a delta-sigma fractional-N charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C) that multiplies a 50 MHz reference by 10.0 to 19.2 to give 500 to 960 MHz from a banded three-stage ring. The fractional modulator's accumulated quantization error is requantized to 1/32 of a ring period and cancelled by a segmented current DAC on the pump node, which lets the loop run at 2 MHz bandwidth.

The analog core is at schematic level and locks in ngspice at the three corners. The logic searches the band, measures the ring's gain and sets the pump code, closes the loop, detects lock and slips, trims the DAC gain by sign-LMS and holds the filter at a stored tap in standby. The sampled model takes its parameters from block simulations at each corner and gives the loop's bandwidth, margin, jitter, relock and frequency-step figures. Still to come, and listed in `signoff/pending`: the charge comparator and the trim on transistors, the drawn pump, the logic's routed netlist and the divider's crossing row.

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
 bias (beta multiplier, k·VDD/R_ref pump reference) feeds cpdac and vco.
```

## Results

The figures of the benches (`vco`, `model`, `loop`, `logic`, `reset`) come from one `.ci/run` on a clean clone, which runs `signoff run signoff/runtilesynth.toml` whole. The ladder, pump and DAC rows come from the block decks named in the table. Every figure comes from the schematic (no layout exists yet), with the kit's junction areas and estimated wire loads, or from the model with parameters measured on the schematic at the same corner. None is an extracted figure. Jitter is an estimate from simulated sensitivities and device noise, with the reference taken as ideal.

| Figure (row) | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency of band 0 at -40 / 125 °C (`range_low`) | 304 / 319 MHz | 216 / 229 MHz | 420 / 433 MHz | 500 MHz at most | bench `vco` | schematic |
| Highest frequency of band 63 at -40 / 125 °C (`range_high`) | 1625 / 1639 MHz | 1157 / 1164 MHz | 2250 / 2263 MHz | 960 MHz at least | bench `vco` | schematic |
| Smallest band overlap at -40 / 125 °C (`band_overlap`) | 13.8 / 7.0 % | 13.1 / 7.0 % | 13.6 / 6.4 % | 5 % at least | bench `vco` | schematic |
| Kvco departure over the window at -40 / 125 °C | 9.7 / 11.3 % | 9.3 / 10.7 % | 9.0 / 11.9 % | plan ±10 % | bench `vco` | schematic |
| Closed-loop bandwidth, lowest and highest of 500, 730, 960 MHz (`bandwidth`) | 1.85 and 2.35 MHz | 2.23 and 2.27 MHz | 2.07 and 2.45 MHz | 1.4 to 2.6 MHz | bench `model` | model |
| Phase margin, lowest (`phase_margin`) | 59.9° | 59.6° | 60.7° | 55° at least | bench `model` | model |
| Integrated jitter 10 kHz to 25 MHz, worst of the three outputs (`jitter`) | 8.15 ps | 8.50 ps | 9.20 ps | 15 ps at most | bench `model` | model, estimate |
| Relock after 1 ms of standby (`relock`) | 1.08 us | 0.84 us | 0.98 us | 2 us at most | bench `model` | model and RTL |
| 10 % frequency step with re-search (`frequency_step`) | 8.34 us | 7.42 us | 7.90 us | 10 us at most | bench `model` | model and RTL |
| Fractional spur (`fractional_spur`, stretch) | -60.2 dBc | -59.8 dBc | -57.2 dBc | -40 dBc at most | bench `model` | model |
| Mismatch spectrum against its closed form (`mismatch_psd`) | 0.90 dB | 0.92 dB | 0.84 dB | 2 dB at most | bench `model` | model |
| Requantization spectrum against its closed form (`requant_psd`) | 0.25 dB | 0.25 dB | 0.25 dB | 2 dB at most | bench `model` | model |
| Frequency error over the last us at 960 MHz, settling run (`lock_typical`, `lock_corners`) | 31 ppm | 37 ppm | 17 ppm | 100 ppm at most | bench `loop` | schematic, ring and divider behavioural |
| Divider periods of the transistor run that differ from the issued ratio (`lock_count`) | 0 of 9 | 0 of 9 | 0 of 9 | 0 | bench `loop` | schematic |
| `vctrl` moves against the ring's mean lag in the transistor run (`lock_correction`) | yes (+10.0 mV) | yes (+12.0 mV) | yes (+2.5 mV) | must | bench `loop` | schematic |
| Model against transistors, larger of settling run and transistor run (`step_agreement`) | 4.2 % (1.5 and 4.2) | 8.1 % (1.8 and 8.1) | 7.0 % (1.5 and 7.0) | 20 % at most | bench `loop` | model against schematic |
| Analog supply power locked at 960 MHz (`power`) | 1.89 mW | 1.60 mW | 2.35 mW | 22 mW at tt with the logic | bench `loop`, transistor run | schematic, logic not included |
| Failing cases of the logic bench (`logic_bench`) | 0 of 20 | | | 0 | bench `logic` | RTL around the model, plan parameters |
| Logic outputs unknown after reset (`logic_reset`) | 0 | | | 0 | bench `reset` | RTL |
| Tap ladder step, mean and largest | 1.76 and 3.19 mV | 1.67 and 2.66 mV | 1.85 and 3.62 mV | plan about 2.5 mV, monotonic | `benches/loopfilter_tb.sp`, all 256 codes | schematic |
| Pump current at code 32, UP and DN | 50.9 and 51.1 uA | 46.9 and 47.4 uA | 63.7 and 63.1 uA | plan 50 uA at tt | `benches/cpdac_tb.sp` | schematic |
| DAC gain against the pump at trim 32, sinks and sources (8 / 39 LSB) | +3.3 / +4.3 and +3.7 / +2.1 % | -0.1 / +0.9 and +3.4 / +2.0 % | +6.0 / +6.9 and +4.5 / +2.8 % | 5 % after the trim (row not built) | `benches/cpdac_tb.sp` | schematic |

The vco bench runs each corner at -40 and 125 °C. The model bench measures the ring (bands 0, 16, 32, 48 and 63 at three control voltages, the others interpolated in 1/f), the pump, the DAC gain by polarity and its trim step, the filter, the tap ladder, the standby leakage, the ring's impulse sensitivity from 20 charge kicks in each of two bands (24 and 51 at tt) and the device noise of ring, pump and DAC by `.noise`, all at the corner. It assumes a PFD reset pulse of 300 ps, three equal ring stages, and a DAC gain error of 5 % after the trim. ss_hot and ff_cold figures of the ladder and the pump come from the same decks run with that corner's models, supply and temperature.

Jitter by source at tt (bench `model` in the same run, model, estimate from simulated sensitivities and device noise):

| Source | 500 MHz | 730 MHz | 960 MHz |
|---|---|---|---|
| Ring | 5.24 ps | 4.24 ps | 4.62 ps |
| DAC pulse width | 4.09 | 2.31 | 1.05 |
| DAC device noise | 3.37 | 2.88 | 2.18 |
| Modulator residue after cancellation, 5 % gain error | 2.36 | 1.93 | 1.17 |
| Pump device noise | 1.78 | 1.60 | 1.28 |
| Requantization | 1.49 | 1.22 | 0.74 |
| Total | 8.15 | 6.28 | 5.55 |

Phase noise by source at 960 MHz, tt (bench `model` in the same `.ci/run`, model, estimate from simulated sensitivities and device noise):

![phase noise](doc/plots/phase_noise_960_tt.png)

Ring tuning at the three corners and both temperature ends (`python3 benches/tuning.py --corner tt,ss_hot,ff_cold --temps=-40,125`, on the ring with its plate keepers, schematic):

![tuning](doc/plots/tuning_corners.png)

The loop bench (`benches/loop.py`, bench `loop`) runs in the specification's two-run form, because a single transistor run of 2.6 us would take about two hours a corner (see `doc/notes/loop-run-time.md`). Before either run it finds the band nearest 960 MHz in the middle of the control window, measures the ring's gain there and the pump current at code 32, and sets the pump code so that Icp·Kvco/N matches the plan's 50 uA and 300 MHz/V (26, 38 and 16 at tt, ss_hot and ff_cold). It then runs in 32 to 38 CPU minutes a corner.
- The settling run keeps bias, PFD, pump with DAC, DAC drive and filter as transistors, with the ring and the divider behavioural in the phase domain (a parabola fitted to three transistor runs of the ring at the preset band). It starts with the divider's first edge 2.1 ns late, settles for 1.5 us (1.16 to 1.30 us to within 50 ps) and is measured over the last 1 us.
- The transistor run holds every block as transistors, with the logic in d_cosim, for ten reference cycles, started in lock with the divider's first edge 0.96 to 1.54 ns late. The two runs go side by side.
- The model then runs from each run's own preset and first phase error, with the ring fit and pump of the bench and the DAC gains and filter values measured at the corner, and `step_error_pct` is the larger RMS difference of the `vctrl` trajectories in percent of the run's peak excursion. The model holds its logic in reset for the divider's first edge, as the cosimulated logic does (`doc/notes/loop-model-start.md`).

Both runs start 25 ns after `en`, because the ring holds its frequency to 0.02 % from about 10 ns on (the ring deck of the loop bench run for 400 ns at each corner, schematic). Before the band capacitors' plates got their keepers, the ring drifted by up to 0.35 % over the first 300 ns in the same deck and the transistor run missed `lock_correction` at ss_hot (`doc/notes/vco-reference-settling.md`).

The relock figures rose from 0.50 to 0.62 us to 0.84 to 1.08 us when the ring got its keepers, with the same logic and model. We have not traced why, and they stay within the 2 us limit.

Lock transient at tt (bench `loop` in the same `.ci/run`, settling run and transistor run, schematic, plotted by `benches/plot_loop.py`):

![lock transient](doc/plots/lock_tt.png)
### Cancellation on transistors

`make loop-nodac` runs the same loop with the DAC held at zero (`cancel_en` low in the logic). The runs below were made on the first ring, before the ring's current was moved to rppd, and have not been repeated since. Both are the settling runs of `make loop` and `make loop-nodac` at tt, so the pump, the DAC and the filter are transistors. The ring's time error is taken at each reference edge over the last microsecond, after a quadratic fit has taken out the settling tail. These are noiseless runs, so the figures are the deterministic quantization residue, not random jitter.

| Settling run at tt | DAC acting (`make loop`) | DAC held at zero (`make loop-nodac`) |
|---|---|---|
| Ring time error, RMS about the settling tail | 2.7 ps | 7.7 ps |
| Change of the ring time error from one reference cycle to the next, RMS | 3.1 ps | 12.6 ps |
| `vctrl` peak to peak | 3.4 mV | 6.0 mV |
| Frequency error over the last us at 960 MHz, settling run (`lock_typical`, `lock_corners`) | 31 ppm | 37 ppm | 17 ppm | 100 ppm at most | bench `loop` | schematic, ring and divider behavioural |

The frequency error over the last microsecond is set by what is left of the settling tail of the 2 ns start, not by the quantization residue, so it does not improve with the DAC. The transistor runs of the same two make targets count every period right in both cases.

## Getting started

Two commands on a fresh machine of this kind do all the set-up:

    make loop       # the tt loop in the two-run form, with the lock-transient plot in build/loop/lock_tt.png
    make test       # the project's tests: pytest of the bench measurements, and the RTL testbenches in Icarus

Both install the Python packages of `requirements.txt` first. `make signoff` runs the sign-off, and `.ci/run` does what CI does: build, test, and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. One `.ci/run` on a clean clone took 37 minutes on 8 cores and 188 CPU minutes in all (11,268 s of user and system time), within the 200 that a smaller machine needs to finish within CI's two hours. The loop bench takes 107 of them, the model bench 22 and its planted fault about as much again, and the vco bench 27 (`doc/notes/ci-cpu-time.md`). A second run on a clean clone at edb985b, which changed only how the model holds its logic in reset, printed the same figures and took 33 minutes and 175 CPU minutes (10,513 s).

Other targets: `make loop-nodac` (DAC held at zero), `make tuning` (tuning curves at one corner, `CORNER=ss_hot` for another), `make divider-run` (the divider's ratio sequence across 15/16 at 1.4 GHz), `make dev-loop` (the behavioural development loop, not part of the IP), `make netlist` and `make rtl`.

## Tools

The project needs these tools, which this kind of machine carries:
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is where the design stands now.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, and d_cosim with Icarus Verilog.
- xschem with the kit's xschemrc, for the leaf netlists.
- Icarus Verilog for the RTL testbenches, and Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb (installed from `requirements.txt`).
- Yosys for a synthesis check of the logic (`make rtl-synth`).

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaves: bias, pfd, cpdac, dacdrv, loopfilter, vco, outbuf, div23, div23_first, tspc_dff |
| `netlist/` | hand SPICE above the leaves: the divider, the cycle counter and the core |
| `rtl/` | loop logic in SystemVerilog: registers, sequencer, ring counts, gain division, lock detection, sign-LMS, modulators, encoder, ratio decode, domain crossings and the top `synth_logic` |
| `model/` | the sampled loop model in Python: parameters, block measurements, bit-exact modulators, the loop between events, the analog half for cocotb, loop gain, noise and spectra |
| `benches/` | the benches of the configuration (`vco.py`, `model_bench.py`, `loop.py`, `logic.py`, `reset.py`), block testbenches, cosimulation wrappers, the development loop in `dev/` |
| `tb/` | self-checking RTL testbenches, and the cocotb bench of the whole logic around the model in `cocotb/` |
| `tests/` | pytest of the measurements and the model, with inputs in `cases/` and the planted faults in `faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, register map, design review, design notes and plots |
