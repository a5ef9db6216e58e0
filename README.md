# runtilesynth

runtilesynth is the clock synthesizer of one tile of a many-tile accelerator. It is a delta-sigma fractional-N charge-pump PLL on IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, -40 to 125 °C) that multiplies a 50 MHz reference by 10.0 to 19.2 to give 500 to 960 MHz from a banded three-stage ring. The fractional modulator's accumulated quantization error is requantized to 1/32 of a ring period and cancelled by a segmented current DAC on the pump node, which lets the loop run at 2 MHz bandwidth.

This is the first closed loop. Every analog block exists at first-cut transistor level, the divider-clock logic runs in the loop through ngspice's d_cosim, and the loop locks at the typical corner. The sequencer, band search, lock detection, registers, the sign-LMS trim, the model, the layout of the pump and the logic's flow come later, and `signoff/pending` lists them.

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
        │ logic: modulator, requantizer, encoder,   │
        │ ratio decode (built); sequencer, search,  │
        │ lock detect, LMS, registers (to come)     │
        └───────────────────────────────────────────┘
 bias (beta multiplier, k·VDD/R_ref pump reference) feeds cpdac and vco.
```

## Results

Every figure below comes from the schematic (no layout exists yet), with the kit's junction areas and estimated wire loads. None is an extracted figure and none comes from the model, which is not built yet. Noise is not simulated anywhere yet, so no random jitter or phase noise is given.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Frequency error over the last us, 960 MHz (`lock_typical`) | 29 ppm | 100 ppm | `make loop`, settling run, tt | schematic, ring and divider behavioural |
| The same at ss_hot and ff_cold (`lock_corners`) | 37 and 18 ppm | 100 ppm | `signoff sim ... loop --corner ss_hot` and `--corner ff_cold`, settling runs | schematic, ring and divider behavioural |
| Divider periods that differ from the issued ratio | 0 of 9 | none | `make loop`, transistor run, tt | schematic |
| `vctrl` moves against the ring's mean lag | yes (+2.6 mV for 462 ps of lag) | must | `make loop`, transistor run, tt | schematic |
| Analog supply power locked at 960 MHz (`power`) | 1.65 mW | 22 mW with the logic | `make loop`, transistor run, tt | schematic, logic not included |
| Settling of a 2.1 ns phase error to within 50 ps | 1.16 us | none | `make loop`, settling run, tt | schematic, ring and divider behavioural |
| Ring range over the control window, bands 0 to 63 | 359 to 1587 MHz | 500 to 960 MHz | `make tuning`, tt | schematic |
| Ring range at ss_hot and ff_cold | 317 to 1324 and 439 to 2140 MHz | 500 to 960 MHz | `benches/vco_ss_hot.sp`, `benches/vco_ff_cold.sp`, with an ideal 20 uA for `ib_vco` | schematic |
| Ring gain at 960 MHz | 453 MHz/V (band 49) | plan 300 MHz/V | `make loop`, ring measurement, tt | schematic |
| Pump current at code 16, UP and DN | 53.6 and 53.9 uA | plan 50 uA | `make loop`, pump measurement, tt | schematic |
| DAC gain against the pump at trim 32, sinks and sources | +3.1 to +4.1 % and +2.2 to +3.7 % | 5 % after the trim (row not built) | `benches/cpdac_tb.sp`, tt | schematic |
| Divider ratio sequence at 1.4 GHz, across 15/16 after 1 to 4 bypassed periods | 0 of 32 periods wrong | none | `make divider-run`, tt | schematic |
| CPU time at tt: ring and pump measurements, settling run, transistor run | about 5, 20 and 14 minutes | CI aims at 30 minutes a run | `make loop`, tt | |

The loop bench (`benches/loop.py`, bench `loop` of `signoff/runtilesynth.toml`) runs in the specification's two-run form, because a single transistor run of 2.6 us would take about two hours a corner (see `doc/notes/loop-run-time.md`):
- The settling run keeps bias, PFD, pump with DAC, DAC drive and filter as transistors. The ring and the divider are behavioural in the phase domain. The ring is a parabola fitted to three transistor runs of the ring at the preset band, under its real load, at the same corner. The divider edge comes where the ring's phase reaches the cycle count that the logic accumulates from the ratios it issues, so it counts exactly. The run starts from the preset band, pump code, trims and `vctrl` with the divider's first edge 2 to 3 ns late, settles for 1.5 us and is measured over the last 1 us.
- The transistor run holds every block as transistors, with the logic in d_cosim, for ten reference cycles. It starts in lock with the divider's first edge 0.5 to 1.6 ns late (0.9 ns in the run at tt), and shows that every divider period counts the ratio that the logic issued and that `vctrl` moves the way that removes the error.
- Before either run the bench finds the band nearest 960 MHz in the middle of the control window, measures the ring's gain there and the pump current at code 16, and sets the pump code so that Icp·Kvco/N matches the plan's 50 uA and 300 MHz/V.

Lock transient at tt (`make loop`, settling run and transistor run, schematic):

![lock transient](doc/plots/lock_tt.png)

Ring tuning at tt under its real load (`make tuning`, schematic):

![tuning](doc/plots/tuning_tt.png)

### Cancellation on transistors

`make loop-nodac` runs the same loop with the DAC held at zero (`cancel_en` low in the logic). Both runs below are the settling runs of `make loop` and `make loop-nodac` at tt, so the pump, the DAC and the filter are transistors. The ring's time error is taken at each reference edge over the last microsecond, after a quadratic fit has taken out the settling tail. These are noiseless runs, so the figures are the deterministic quantization residue, not random jitter.

| Settling run at tt | DAC acting (`make loop`) | DAC held at zero (`make loop-nodac`) |
|---|---|---|
| Ring time error, RMS about the settling tail | 2.7 ps | 7.7 ps |
| Change of the ring time error from one reference cycle to the next, RMS | 3.1 ps | 12.6 ps |
| `vctrl` peak to peak | 3.4 mV | 6.0 mV |
| Frequency error over the last us | 29 ppm | 25 ppm |

The frequency error over the last microsecond is set by what is left of the settling tail of the 2 ns start, not by the quantization residue, so it does not improve with the DAC. The transistor runs of the same two make targets count every period right in both cases.

## Getting started

Two commands on a fresh machine of this kind do all the set-up:

    make loop       # the tt loop in the two-run form, with the lock-transient plot in build/loop/lock_tt.png
    make test       # the project's tests: pytest of the bench measurements, and the RTL testbenches in Icarus

Both install the Python packages of `requirements.txt` first. `make signoff` runs the sign-off, and `.ci/run` does what CI does: build, test, and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

Other targets: `make loop-nodac` (DAC held at zero), `make tuning` (tuning curves), `make divider-run` (the divider's ratio sequence across 15/16 at 1.4 GHz), `make dev-loop` (the behavioural development loop, not part of the IP), `make netlist` and `make rtl`.

## Tools

The project needs these tools, which this kind of machine carries:
- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is where this first loop stands.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, and d_cosim with Icarus Verilog.
- xschem with the kit's xschemrc, for the leaf netlists.
- Icarus Verilog for the RTL testbenches, and Python 3.11 with numpy, matplotlib and pytest.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaves: bias, pfd, cpdac, dacdrv, loopfilter, vco, outbuf, div23, div23_first, tspc_dff |
| `netlist/` | hand SPICE above the leaves: the divider, the cycle counter and the core |
| `rtl/` | loop logic in SystemVerilog: modulator, requantizer, DAC encoder, ratio decode and their top |
| `benches/` | block testbenches, the loop bench and its measurements, cosimulation wrappers, the development loop in `dev/` |
| `tb/` | self-checking RTL testbenches |
| `tests/` | pytest of the bench measurements, with inputs in `cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
