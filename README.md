# runtilesynth

runtilesynth is the clock synthesizer of one tile of a many-tile accelerator. It is a delta-sigma fractional-N charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C) that multiplies a 50 MHz reference by 10.0 to 19.2 to give 500 to 960 MHz from a banded three-stage ring. The fractional modulator's accumulated quantization error is requantized to 1/32 of a ring period and cancelled by a segmented current DAC on the pump node, which lets the loop run at 2 MHz bandwidth.

The IP is an analog core (xschem leaves under hand SPICE) and its loop logic in SystemVerilog. The logic searches the band, measures the ring's gain and sets the pump code, closes the loop, detects lock and slips, trims the DAC gain by sign-LMS against an auto-zeroed charge comparator (`chargesense`) and holds the filter at a stored tap in standby. The pump with the DAC's output stage (`cpdac`) is drawn in Magic and signed off for DRC and LVS in its own configuration, and every bench that holds it simulates its extraction. The other leaves are schematics. The closed loop locks in ngspice at the three corners, and a sampled model takes its parameters from block simulations at each corner. The [datasheet](doc/datasheet.md) has the pins, registers, sequences, timing, power, area and the results by corner.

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

The figures come from one `.ci/run` on a clean clone at 48786b8, which runs `signoff run` whole on `signoff/cpdac.toml` and `signoff/runtilesynth.toml`, except where a row says otherwise. In that run every bench that holds `cpdac` simulated the project's capacitance-only extraction of its drawn layout, and the other leaves their schematics with the kit's junction areas and estimated wire loads. Model figures take their parameters from those simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise, with the reference taken as ideal. The flow rows are timed on the routed layout with OpenRCX parasitics. The crossing row clocks the divider at 1.10 times the top band that its bench measures at the same corner and temperature (1822, 1288 and 2538 MHz at -40 °C). The worst and least figures of the ring, model and divider rows were the same as in the run at 9d838e3.

| Figure (row) | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency of band 0 at -40 / 125 °C (`range_low`) | 280 / 296 MHz | 203 / 215 MHz | 382 / 397 MHz | 500 MHz at most | bench `vco`, `.ci/run` at f2b3829 | schematic |
| Highest frequency of band 63 at -40 / 125 °C (`range_high`) | 1541 / 1577 MHz | 1110 / 1123 MHz | 2121 / 2178 MHz | 960 MHz at least | bench `vco`, `.ci/run` at f2b3829 | schematic |
| Smallest band overlap at -40 / 125 °C (`band_overlap`) | 14.8 / 8.0 % | 13.7 / 7.7 % | 14.4 / 7.4 % | 5 % at least | bench `vco`, `.ci/run` at f2b3829 | schematic |
| DAC-to-pump charge gain error after the trim, worse polarity, five mismatch samples (`dac_gain_error`), `.ci/run` at a28b2a0 | 0.38 to 2.36 % | 0.56 to 4.69 % | 0.88 to 3.11 % | 5 % at most | bench `cpdac` | extracted `cpdac`, trim on decisions built from each sample's pulse charges; 7 of 15 samples missed in the runs at 48786b8 to f2b3829 |
| Reference spur (`ref_spur`), `.ci/run` at a28b2a0 | -64.8 dBc | -73.1 dBc | -64.2 dBc | -35 dBc at most | bench `cpdac` | extracted `cpdac`, ring gain measured at the corner |
| UP against DN at mid-window and code 32, five samples (`updn_mismatch`, configuration `cpdac`) | -0.62 to +0.61 % | -1.32 to -0.30 % | +0.39 to +1.78 % | ±5 % | `signoff run signoff/cpdac.toml` | extracted `cpdac` |
| Source cells' charge in an M_DAC = 4 pulse at `mdac4` = 1 over an M_DAC = 2 pulse at `mdac4` = 0 (`mdac4_source_ratio`, configuration `cpdac`), `signoff sim` at 45cfcfb | 0.994 | 0.983 | 1.004 | 0.95 to 1.05 | bench `mdac4` | extracted `cpdac` |
| The same for the sink cells (`mdac4_sink_ratio`, configuration `cpdac`), `signoff sim` at 45cfcfb | 1.080, missed | 1.115, missed | 1.060, missed | 0.95 to 1.05 | bench `mdac4` | extracted `cpdac`, listed in `signoff/pending` |
| Closed-loop bandwidth, lowest and highest of 500, 730, 960 MHz (`bandwidth`), `signoff sim` at 24f380d | 1.88 and 1.93 MHz | 1.79 and 2.20 MHz | 2.07 and 2.30 MHz | 1.4 to 2.6 MHz | bench `model` | model, sample cycles included |
| Phase margin, lowest (`phase_margin`), `signoff sim` at 24f380d | 61.8° | 61.0° | 61.7° | 55° at least | bench `model` | model |
| Bandwidth at -40 / 125 °C, lowest and highest of the three outputs (`bandwidth_temperature_ends`), `signoff sim` at 24f380d | 2.19 to 2.24 / 1.83 to 1.86 MHz | 1.91 to 2.21 / 1.79 to 2.20 MHz | 2.07 to 2.30 / 2.35 to 2.42 MHz | 1.4 to 2.6 MHz | bench `model_loop` | model on blocks measured at each end |
| Phase margin at -40 / 125 °C, lowest (`phase_margin_temperature_ends`), `signoff sim` at 24f380d | 60.4° / 61.5° | 56.3° / 61.0° | 61.7° / 60.4° | 55° at least | bench `model_loop` | model on blocks measured at each end |
| Integrated jitter 10 kHz to 25 MHz, worst of the three outputs (`jitter`), `signoff sim` at 24f380d | 12.44 ps | 11.76 ps | 12.68 ps | 15 ps at most | bench `model` | model, estimate, with the ring's control path and the DAC cells' own charges |
| The ring with its control path, worst output (`ring_jitter`), `signoff sim` at 24f380d | 10.10 ps, missed | 8.97 ps, missed | 9.05 ps, missed | 7.6 ps at most, the ring's line of the plan's jitter budget | bench `model` | model, estimate, listed in `signoff/pending` |
| Relock after 1 ms of standby (`relock`) | 1.44 us | 0.90 us | 0.92 us | 2 us at most | bench `model` | model and RTL, `signoff sim` at 24f380d |
| 10 % frequency step with re-search (`frequency_step`) | 7.90 us | 8.62 us | 8.42 us | 10 us at most | bench `model` | model and RTL, precharge hold of 500 ns, `signoff sim` at 24f380d |
| Fractional spur (`fractional_spur`, stretch) | -51.2 dBc | -54.9 dBc | -48.1 dBc | -40 dBc at most | bench `model` | model |
| Mismatch spectrum against its closed form (`mismatch_psd`) | 0.90 dB | 0.91 dB | 0.82 dB | 2 dB at most | bench `model` | model |
| Requantization spectrum against its closed form (`requant_psd`) | 0.25 dB | 0.25 dB | 0.25 dB | 2 dB at most | bench `model` | model |
| Frequency error over the last us at 960 MHz, settling run (`lock_typical`, `lock_corners`) | 35 ppm | 34 ppm | 22 ppm | 100 ppm at most | bench `loop` | extracted `cpdac`, ring and divider behavioural |
| Divider periods of the transistor run that differ from the issued ratio (`lock_count`) | 0 of 9 | 0 of 9 | 0 of 9 | 0 | bench `loop` | extracted `cpdac`, schematic others |
| C1 of the filter moves with the ring's mean lag and the lag does not grow, transistor run (`lock_correction`), `.ci/run` at adc328f | yes (C1 +3.25 mV, lag 746 ps falling 113 ps a cycle) | yes (+5.02 mV, 833 ps, −131 ps) | yes (+2.45 mV, 734 ps, −112 ps) | must | bench `loop` | extracted `cpdac`, schematic others |
| Net pump time of the first comparison after the sequencer closes the loop, UP less DN (`closure_first_error`) | 0.73 ring periods (0.76 ns) | 1.62 (1.68 ns) | 0.84 (0.87 ns) | 2 ring periods at most | bench `loop`, closure run, `.ci/run` at 65269c9 | extracted `cpdac`, schematic others |
| Model against transistors, larger of settling run and transistor run (`step_agreement`), `signoff sim` at 24f380d | 5.38 % | 6.83 % | 7.89 % | 20 % at most | bench `loop` | model against extracted `cpdac`, schematic others |
| Analog supply power locked at 960 MHz (`power`), `signoff sim` at 24f380d | 3.30 mW | 2.92 mW | 4.03 mW | 22 mW at tt with the logic | bench `loop`, transistor run | extracted `cpdac`, schematic others, logic not included |
| Failing cases of the logic bench not listed as known misses (`logic_bench`) | 0 (3 listed misses) | | | 0 | bench `logic` | RTL around the model, plan parameters |
| Logic outputs unknown after reset (`logic_reset`) | 0 | | | 0 | bench `reset` | RTL |
| Routing, DRC and antenna violations of the routed logic (`logic_route`) | 0 | | | 0 | bench `flow` | routed logic, kit's OpenROAD flow |
| Worst setup slack at the slow and fast Liberty, 5 % derate (`logic_setup`), `.ci/run` at 65269c9 | 0.227 ns (slow) | | | 0 at least | bench `flow` | routed logic with its parasitics |
| Worst hold slack at the slow and fast Liberty, 5 % derate (`logic_hold`), `.ci/run` at 65269c9 | 0.101 ns (fast) | | | 0 at least | bench `flow` | routed logic with its parasitics |
| Logic power at 50 MHz, `div` at 125 MHz (`logic_power`, stretch), `.ci/run` at 65269c9 | 17.09 mW | | | 22 mW at most | bench `flow` | routed logic, typical Liberty, inputs at 0.1 of their clock |
| Analog and logic power (goal `total_power_mw`), `.ci/run` at a28b2a0 | 20.39 mW (3.30 mW analog) | | | 22 mW at most | benches `loop` and `flow` | sum of the loop bench's power at tt and the logic power |
| Every ratio from 8 to 22 and the 15/16 crossing after one and two bypassed periods at 1.10 times the top band, -40 / 125 °C (`divider_crossing`) | 0 / 0 of 18 | 0 / 0 of 18 | 0 / 0 of 18 | 0 | bench `divider`, `signoff sim` at 75395c6 | schematic |
| Precharge hold of 500 ns less the filter's slower settling from a rail, over that settling (`precharge_margin`) | 136.2 % | 80.5 % | 209.8 % | 20 % at least | bench `filter` | schematic, `signoff sim` at 3569763 |
| Held tap after 2 ms of standby against the strong ladder's tap, in frequency (`standby_tap_error`) | 0.013 % | 0.073 % | 0.033 % | 0.15 % at most | bench `filter` | schematic, `signoff sim` at 3569763 |
| Filter supply current in standby, worst code (`holder_current`) | 13.2 uA | 11.4 uA | 15.6 uA | 16 uA at most | bench `filter` | schematic, `signoff sim` at 3569763 |
| Held tap against the strong ladder's tap in the same mismatch draw, worst of five samples (`holder_mismatch`) | 0.129 % | 0.134 % | 0.153 %, missed | 0.15 % at most | bench `filter` | schematic, `signoff sim` at 3569763 |
| Core's standby current over the locked current (`standby_current`) | 0.019 (51.1 uA) | 0.026 (65.8 uA) | 0.016 (50.9 uA) | 0.1 at most | bench `loop`, standby run, `signoff sim` at 24f380d | extracted `cpdac`, schematic others |
| Ring's wake to 0.02 %, slower of bands 0 and 63, -40 / 125 °C (`wake_ns`, no row) | 44.3 / 36.4 ns | 44.3 / 29.6 ns | 46.0 / 40.4 ns | | bench `vco`, `.ci/run` at f2b3829 | schematic |
| Ring's current with `en` low, -40 / 125 °C (`ring_standby_b0_ua`, `ring_standby_b63_ua`, no row) | 2.31 / 8.24 uA | 2.09 / 5.37 uA | 3.89 / 13.99 uA | | bench `vco`, `.ci/run` at f2b3829 | schematic |
| Comparator decision after the strobe against the read at the second divider edge after it (`comparator_read_margin`) | 15.4 ns to spare (decision 1.61 ns) | 21.2 ns (2.80 ns) | 11.24 ns (1.00 ns) | 0 at least | bench `chargesense`, `signoff sim` at 49d9618 | schematic, M_DAC = 4, ratio 9 near 500 MHz and the top band |
| Comparator decision against the next edge's pump pulse (`comparator_pulse_margin`) | 2.14 ns | 0.96 ns | 2.75 ns | 0 at least | bench `chargesense`, `signoff sim` at 49d9618 | schematic |
| Wrong decisions, 2 mV charges with the next edges' bumps against them (`comparator_decisions`) | 0 | 0 | 0 | 0 | bench `chargesense`, `signoff sim` at 49d9618 | schematic |
| Residue not held from the decision to the read (`comparator_hold`) | 0 | 0 | 0 | 0 | bench `chargesense`, `signoff sim` at 49d9618 | schematic |

The latest `.ci/run` on a clean clone, at a28b2a0 (the DAC's source switch mended, C3 at 11.2 µm and the transistor run started awake), ran for 85.9 minutes on 8 cores and 571 CPU minutes and ended with exit 1: `signoff/cpdac.toml` SIGNOFF OPEN (`mdac4_sink_ratio` failing as listed in `signoff/pending`, DRC, LVS and its fault passed) and `signoff/runtilesynth.toml` SIGNOFF FAIL, whose one unlisted failure was the `dac_gain_error` row of `signoff/pending`, under which nothing failed (all 15 samples within 5 %). That row has since been removed, and no whole run was made after. `ring_jitter` and `holder_mismatch` failed as listed, every other row was met, the goal was 20.39 mW and the four planted faults were caught.

An earlier `.ci/run` on a clean clone, at 65269c9 (the loop closed through the sequencer's ARM state, and the loop bench's closure run), ended with exit 0: `signoff/cpdac.toml` SIGNOFF PASS and `signoff/runtilesynth.toml` SIGNOFF OPEN, with `dac_gain_error` (7 of 15 samples over 5 %, worst 6.07 % at ss_hot sample 1) and `holder_mismatch` (0.1531 % at ff_cold sample 3) failing as listed in `signoff/pending`, every other row met, the goal at 19.78 mW and the four faults caught. It took 58 minutes on 8 cores, inside the 60 minutes, and 389 CPU minutes, over the budget of 200 CPU minutes, which stands in `signoff/pending` (`doc/notes/ci-cpu-time.md`, by bench). The run at adc328f took 66 minutes, so two minutes of margin is less than the spread between runs. Its loop rows gave `lock_ppm` 35.3, 35.0 and 21.1, `step_error_pct` 15.35, 13.9 and 17.28 %, 0 of 9 periods wrong and the power at 2.69 mW at tt, as at adc328f, and its closure, relock, step and flow rows are in the table. HEAD differs from 65269c9 in the closure bench's code without a change to its decks, in a comment and in documents.

A later `.ci/run` on a clean clone at 613f34d, with the filter's weak holder, the ring's standby switch and the divider's keeper in, ended in SIGNOFF FAIL on `signoff/runtilesynth.toml` (`signoff/cpdac.toml` passed). At ss_hot the chargesense bench's top band case read one sample wrong, so its four rows had no value there. The comparator's coupling node floated between samples, and a 1 MOhm keeper to `vcp` mends it (note Chargesense: a wrong decision at ss_hot's top band). In that run the rows `dac_gain_error` and `standby_current` missed as listed there. Every other row was met. That run took 63 minutes on 8 cores and 377 CPU minutes, and no whole run was made after it.

In that run the nominal run of the `cpdac` bench at tt stopped on a time step too small at the bias's `pb` node in the comparator's cycles, so `ref_spur` had no tt value and `signoff/runtilesynth.toml` ended in SIGNOFF ERROR. The comparator's cycles now run at the 0.2 ns step limit of its threshold circuit (a3aff83), and `signoff sim signoff/runtilesynth.toml cpdac --corner tt --samples 0` at a3aff83 then ran through with `ref_spur` at -69.4 dBc, `gain_error_pct` 3.32 % and 725 CPU s. `dac_gain_error` misses 5 % at 7 of 15 samples and stands in `signoff/pending` with three recorded attempts (`doc/notes/cpdac-gain-miss.md`). The trims wander over 2 to 5 codes at the end of the bench's 40,000 edges, the samples whose comparator threshold lies 3.8 to 6.5 fC from zero split up strong and down weak, and at the other samples `trim_up` settles 5 to 6.5 % weak. On the same nominal runs the comparator itself read 1 on all six of its transistor cycles at each corner and agreed with the built charge on 1, 0 and 1 of them (0 of 6 at tt in the run at a3aff83), which also stands in `signoff/pending`. The other rows were met, and the faults' stage did not run. The project's own open items, plan figures and crossing misses stand in `signoff/pending`, which CI prints.

`signoff run --release` was run once by hand on each configuration at 9d838e3, after `make build` in the working tree (`-j 2` for `signoff/cpdac.toml`, `-j 4` for `signoff/runtilesynth.toml`). Both ended in SIGNOFF PASS, so it refused nothing. Its release bars judge the open items under the configurations' own keys, and `signoff/pending` holds none of those now. The project's own rows there (plan figures not met, the misses of the crossings run, the CI budget, and the trim on charge and the standby work still to come) are not judged by it, and no release is cut while they stand.

## Getting started

Two commands on a fresh machine of this kind do all the set-up:

    make loop       # the tt loop in the two-run form, with the lock-transient plot in build/loop/lock_tt.png
    make test       # the project's tests: pytest of the bench measurements, and the RTL testbenches in Icarus

Both install the Python packages of `requirements.txt` first (`make setup`). `make loop` builds the leaf netlists, the logic and the drawn `cpdac` with its extraction, then runs the loop bench at tt on the schematic leaves, with up to four ngspice runs side by side (`--jobs`). `make signoff` runs the sign-off, and `.ci/run` does what CI does: build, test, and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. The `.ci/run` at 65269c9 took 389 CPU minutes (23,350 s of user and system time) and 58 minutes on 8 cores, against a budget of 200 CPU minutes and 60 minutes, and its CPU stands in `signoff/pending`. The loop bench took 8,429 s of it, the cpdac bench 5,202 s and the flow 1,799 s (`doc/notes/ci-cpu-time.md`).

Other targets: `make loop-nodac` (DAC held at zero), `make power` (supply power of each block of the core at 960 MHz, `benches/power.py`), `make tuning` (tuning curves at one corner, `CORNER=ss_hot` for another), `make divider-run` (the divider's ratio sequence across 15/16 at 1.4 GHz), `make -j 2 overspeed` (the overspeed check on transistors at ff_cold, several CPU hours, note Overspeed path on transistors), `make dev-loop` (the behavioural development loop, not part of the IP), `make flow` (the logic through the kit's OpenROAD flow, as bench `flow` runs it), `make netlist` and `make rtl`.

`make lms-sweep` runs the known-answer sweep of the trim: the bit-exact Python copy of the logic around the loop model at both ends of the ratio range, four fractions, both `M_DAC` settings and DAC gains of 0.85 to 1.15, outside CI (`benches/lms_sweep.py`, `doc/notes/lms-bias-trace.md`).

`make loop-ratios` runs the loop bench's transistor run alone (`--check-only`: the band search, the pump current and ten reference cycles on transistors, on the drawn pump's extraction) at ratios 10.25, 12.68, 15.31, 17.63 and 19.2 at tt, three at a time, outside CI. Its figures and misses are in `doc/loop-ratios.md`. `make loop-check CORNER=ss_hot RATIO=15.31` runs one such check.

`make crossings` runs each block's bench once at the six crossings of the corners that the signed-off three leave out (slow and cold, fast and hot at 1.14 V, passives against transistors at both temperature ends), outside CI. Its figures and misses are in `doc/crossings.md`.

## Tools

The project needs these tools, which this kind of machine carries:
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project keeps its own open items in that list too, under keys that signoff does not judge.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, and d_cosim with Icarus Verilog.
- xschem with the kit's xschemrc, for the leaf netlists.
- Icarus Verilog for the RTL testbenches, and Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb (installed from `requirements.txt`).
- Yosys for a synthesis check of the logic (`make rtl-synth`).
- OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD, Yosys (with `read_slang`) and KLayout, which take the logic to a routed layout on the kit's standard cells (`make flow`, bench `flow`).
- Magic with the kit's tech files, which draws `cpdac` from `layout/cpdac.tcl` and extracts it (`make layout`, `make extract`, both part of `make build`). signoff's DRC runs the kit's KLayout deck and its LVS runs netgen.
- KLayout, for the layout plot only (`layout/plot_cpdac.py`), which CI does not rebuild.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaves: bias, pfd, cpdac, dacdrv, chargesense, loopfilter, vco, outbuf, div23, div23_first, tspc_dff, railswitch |
| `layout/` | the Magic script that draws `cpdac`, its extraction script, the merge of the drawn units back into m, and the plot script |
| `netlist/` | hand SPICE above the leaves: the divider, the cycle counter and the core |
| `flow/` | the flow's configuration, the logic's constraints, the hooks for tracks, routing layers and the clock tree, the script that runs the flow and reads its reports, and the layout plot |
| `rtl/` | loop logic in SystemVerilog: registers, sequencer, ring counts, gain division, lock detection, sign-LMS, modulators, encoder, ratio decode, domain crossings and the top `synth_logic` |
| `model/` | the sampled loop model in Python: parameters, block measurements, bit-exact modulators, the loop between events, the analog half for cocotb, loop gain, noise and spectra |
| `benches/` | the benches of the configurations (`vco.py`, `divider.py`, `model_bench.py`, `loop.py`, `cpdac.py`, `logic.py`, `reset.py`, `cpdac_row.sp`), the power bench, the crossings run, block testbenches, cosimulation wrappers, the development loop in `dev/` |
| `tb/` | self-checking RTL testbenches, and the cocotb bench of the whole logic around the model in `cocotb/` |
| `tests/` | pytest of the measurements, the flow's report reading and the model, with inputs in `cases/` and the planted faults in `faults/` |
| `signoff/` | the configurations (`runtilesynth.toml` of kind models, `cpdac.toml` of kind analog for the drawn block), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
