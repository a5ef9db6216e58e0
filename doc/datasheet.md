# runtilesynth datasheet

runtilesynth multiplies a 50 MHz reference by N = 10.0 to 19.2 to give 500 to 960 MHz for one tile of the accelerator. It is a charge-pump PLL with a second-order, five-level fractional modulator. The modulator's accumulated quantization error is requantized to 1/32 of a VCO period and cancelled by a segmented current DAC on the pump node, so the loop can be closed at 2 MHz. The design is on IHP SG13G2 with sg13_lv devices at 1.2 V ±5 % from -40 to 125 °C.

The IP has two parts: the analog core and the loop logic in SystemVerilog. The pump with the DAC's output stage (`cpdac`) is drawn in Magic and simulated from its extraction, and the other analog leaves are schematics. The logic searches the band, measures the ring's gain and sets the pump code, closes the loop, detects lock, trims the DAC gain against the charge comparator's residue, and holds the filter at a stored tap in standby. The logic's routed netlist is not built yet.

## Analog core

The core (`synth_core`, hand SPICE in `netlist/synth_core.spice`) instantiates the xschem leaves in `cells/` and the hand-SPICE divider and cycle counter in `netlist/`.

| Port | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference |
| bias_en | in | starts the bias block |
| en | in | runs the ring and the output buffer |
| pfd_en | in | runs the PFD; low holds UP and DN off, so the loop is open |
| rst | in | holds the divider; the first `div` edge comes with the first ring edge after it falls |
| pre | in | connects `vcp` and the R1-C1 node to the tap ladder |
| tap[7:0] | in | ladder code, V = VDD·(0.3125 + 0.375·k/256), so 128 is VDD/2 and 0 and 255 are the ends of the control window |
| band[5:0] | in | ring capacitor bank, 0 is the slowest band |
| icp[5:0] | in | pump current, 50 µA at code 32 at tt |
| trim_up[5:0], trim_dn[5:0] | in | DAC gain of the sink and source cells, ±25 % in 64 steps, 32 nominal |
| mdac4 | in | DAC pulse of 4 ring periods instead of 2 |
| p[4:0] | in | divide ratio for the next period (8 to 31) |
| sample | in | the comparison at the next divider edge is a sample cycle of the trim |
| code[6:0], sign | in | DAC cells for the next divider edge: four unary cells of 8 LSB, then 4, 2 and 1 LSB; sign 1 sources |
| win, clr | in | window and clear of the ring cycle counter |
| clk_out | out | output clock into 200 fF |
| div | out | divider output, retimed by the ring, clock of the divider-domain logic |
| lead | out | bang-bang sample, high when `ref` leads `div` |
| residue | out | the charge comparator's decision on the last sample cycle, 1 when it left net positive charge on C2; valid before the next divider edge |
| vctrl | out | control voltage (for test) |
| cnt[11:0] | out | ring cycles counted in the window |
| vdd, vss | supply | 1.2 V analog supply and ground |

## Loop logic

The logic (`rtl/synth_logic.sv`) runs on two clocks. The reference clocks the APB registers, the sequencer, band search, gain measurement and lock detection. The divider output clocks the modulator, requantizer, DAC encoder, ratio decode and the sign-LMS. Single bits cross through two-flop synchronizers and words through a request and acknowledge handshake.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference, also the APB clock |
| rst_n | in | reset, asserted asynchronously and released on the reference clock |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB slave |
| prdata[31:0], pready, pslverr | out | APB slave; `pready` is tied high |
| div | in | divider output |
| count[11:0] | in | ring cycle count from the core |
| residue | in | sign of a sample cycle's net charge on C2, 1 when `vcp` rose |
| bias_en, en, pfd_en, pre, tap[7:0], div_rst, win, clr | out | core controls, reference domain |
| band[5:0], icp[5:0], trim_up[5:0], trim_dn[5:0], mdac4 | out | core codes |
| p[4:0], code[6:0], sign | out | ratio and DAC code, divider domain |
| sample | out | the coming reference cycle is a sample cycle of the trim |
| locked, lock_lost, cal_fail, search_fail | out | status |

The register map, with reset values, is in `doc/registers.md`. DIVIDE takes the integer part (10 to 19) and a signed 16-bit fraction. A ratio outside 10.0 to 19.2, or a reserved bit written as one, is refused with PSLVERR, keeps the old value and sets the sticky `bad_write`.

## Sequences

Times are in reference cycles of 20 ns, from `tb_sequencer` (RTL in Icarus on a behavioural ring) at N = 19.2.

| Step | Cycles | What happens |
|---|---|---|
| Power-up | 19 | bias starts |
| Precharge | 17 | filter driven to tap 128 (VDD/2) |
| Band search | 159 | six binary steps with the loop open: bits 5 to 2 count the ring over 16 cycles, bits 1 and 0 over 32, each against the same number of cycles times N with its fraction, and the nearer of the last two bands is kept |
| Gain measurement | 153 | 64-cycle counts at taps 0 and 255, then icp = round(G·N/Δcount), clamped to 1 to 63, into the band's ICP field |
| Closure | 13 | back to tap 128, precharge released, divider released on a reference edge, PFD on |
| Lock | 68 | running difference of reference and divider edge counts within ±1 for 64 cycles |
| Standby entry | 1136 | binary search of the 8-bit tap by 128-cycle counts with the loop open, then ring, divider and pump stop with the filter held at that tap |
| Wake | | ring restarts, precharge released, divider released on a reference edge; no search |

A DIVIDE write while the loop runs starts again from precharge, so a frequency change closes the loop 342 cycles (6.8 µs) after the write. Lock is lost at a slip of two or more edges. While unlocked the difference restarts whenever it leaves ±1, and a second slip in the same direction within 1024 cycles forces a new search. A ring count above LOCK.overspeed with the loop closed forces a search at once.

The trim updates one reference cycle in 32, chosen by a pseudo-random sequence, and only while the fraction is not zero. Each polarity's trim is the top six bits of a 12-bit integrator, moved by residue·sign(s)·sign(|s| − m), where m is a running median of |s| kept for that polarity and started at 0.29. A trim held at either end for 1024 updates sets `cal_fail` and the loop stays locked.

## Timing of the cancellation path

The divider period k runs from `div` edge k to edge k+1 with ratio N_k = n_int + y_k. The divider latches `p` on its own edge k and uses it for period k. The logic is registered on the rising edge of `div` and its outputs change about 150 ps later, which is the hold margin of the analog latches.

```
 div edge         k-1                      k                         k+1
                   |                        |                         |
 logic out  ------X p = N_k, code = c[k] --X p = N_k+1, code = c[k+1]-X
 divider            latches N_k at k ------>|   counts N_k periods --->|
 dacdrv             latches c[k] at k ----->|=== pulse of M_DAC periods starts at k
 pump               UP or DN for the timing error s[k] T_VCO at the PFD, around edge k
```

- s[k+1] = s[k] + y_k - u_k is the divider's timing error at edge k+1 in ring periods, with u_k the dithered fraction.
- c[k+1] is the requantized 32·s[k+1], so the DAC charge at edge k+1 is -c[k+1]·I_CP·T_VCO/32, which cancels the pump's charge I_CP·T_VCO·s[k+1].
- A positive code means the divider edge comes late, the pump gives UP charge and the DAC sinks.

The RTL (`rtl/cancel_path.sv`), the model (`model/loop.py`, with bit-exact copies of the modulators in `model/modulators.py`), the behavioural development loop and the transistor loop follow this diagram.

## Sample cycles of the trim

The logic marks one divider cycle in 32, at a place in each block of 32 chosen by a pseudo-random sequence, by setting `sample` on divider edge E. The comparison at edge E+1 is then a sample cycle, and the divider makes its controls from its own count of ring periods (T one period, M = M_DAC):

| Signal | Rises | Falls | Use |
|---|---|---|---|
| `az` | E + (M+1)T | E + (M+3)T | zeroes the charge comparator on `vcp` |
| `iso` | E + (M+2)T | E+1 + (M+2)T | C1's plate and R3 leave `vcp`, so C2 alone holds the cycle's charge |
| strobe | E+1 + (M+1)T | E+1 + (M+2)T | the comparator decides 1.8 to 5.4 ns after it falls |

The logic reads `residue` at edge E+2 and updates the trim of the cycle's polarity. The filter stands still for one whole cycle in 32, which adds about 3 % to the loop gain, so R1 and R3 are drawn at 31/32 of the loop table's values.

## Loop

| Quantity | Plan | At tt |
|---|---|---|
| Filter | R1 10.8 kΩ, C1 53 pF, C2 2.2 pF, R3 17 kΩ, C3 0.55 pF | R1 with its switch 10.44 kΩ, C1 52.8 pF, C2 2.2 pF, R3 with its switch 16.46 kΩ, C3 0.50 pF plus the ring's input (`benches/loopfilter_tb.sp`); R1 and R3 are 31/32 of the plan for the sample cycles |
| Pump current | 50 µA at code 32 | 50.93 µA UP and 51.07 µA DN at code 32 (`benches/cpdac_tb.sp` on the merged extraction of the drawn `cpdac`) |
| Ring gain at 960 MHz | 300 MHz/V | 358 MHz/V at band 51 (bench `loop` in the `.ci/run` of the README, ring measurement); 268 and 459 MHz/V at ss_hot and ff_cold |
| Pump code chosen by the gain measurement | 16 to 63 | 24 to 26 at tt, 34 to 40 at ss_hot, 19 to 21 at ff_cold over 500 to 960 MHz (bench `model`, the logic's rule on the measured ring) |
| Tap ladder | steps of about 2.5 mV | 1.76 mV mean, 3.19 mV largest, monotonic over 256 codes (`benches/loopfilter_tb.sp`) |
| Standby leakage into the filter at 125 °C | | 0.7 to 2.3 nA with `pre` low; with `pre` high at the tap, `vctrl` moves by less than 0.01 mV in 1 ms (`benches/loopfilter_tb.sp`, tt, ss and ff devices) |

## Results by corner

Ring range at each corner and both temperature ends (bench `vco` in the `.ci/run` at 6cc9d32, schematic, under the ring's load, which lacks the divider's new sample-cycle flip-flops):

| Corner | Temp | Band 0 low end | Band 63 high end | Least overlap | Kvco departure over the window |
|---|---|---|---|---|---|
| tt, 1.2 V | -40 °C | 304 MHz | 1625 MHz | 13.8 % | 9.7 % |
| tt, 1.2 V | 125 °C | 319 MHz | 1639 MHz | 7.0 % | 11.3 % |
| ss, 1.14 V, wcs | -40 °C | 216 MHz | 1157 MHz | 13.1 % | 9.3 % |
| ss, 1.14 V, wcs | 125 °C | 229 MHz | 1164 MHz | 7.0 % | 10.7 % |
| ff, 1.26 V, bcs | -40 °C | 420 MHz | 2250 MHz | 13.6 % | 9.0 % |
| ff, 1.26 V, bcs | 125 °C | 433 MHz | 2263 MHz | 6.4 % | 11.9 % |

Loop figures (bench `model` in the same run, model with block parameters measured at that corner on the extracted `cpdac` and the other leaves' schematics, sample cycles included; jitter is an estimate from simulated sensitivities and device noise, with an ideal reference):

| Corner | Output | Band | icp | Bandwidth | Phase margin | Jitter, 10 kHz to 25 MHz |
|---|---|---|---|---|---|---|
| tt | 500 MHz | 24 | 24 | 1.94 MHz | 60.5° | 8.08 ps |
| tt | 730 MHz | 42 | 25 | 2.33 MHz | 59.7° | 6.24 ps |
| tt | 960 MHz | 51 | 26 | 1.84 MHz | 60.6° | 5.54 ps |
| ss_hot | 500 MHz | 40 | 34 | 2.23 MHz | 59.2° | 8.40 ps |
| ss_hot | 730 MHz | 53 | 37 | 2.26 MHz | 59.2° | 6.69 ps |
| ss_hot | 960 MHz | 60 | 40 | 2.22 MHz | 59.2° | 6.18 ps |
| ff_cold | 500 MHz | 3 | 19 | 2.06 MHz | 60.7° | 9.11 ps |
| ff_cold | 730 MHz | 28 | 20 | 2.44 MHz | 60.5° | 6.56 ps |
| ff_cold | 960 MHz | 40 | 21 | 2.11 MHz | 60.7° | 5.40 ps |

| Corner | Relock after 1 ms standby | 10 % step with re-search | Fractional spur | Mismatch spectrum error | Requantization spectrum error |
|---|---|---|---|---|---|
| tt | 1.16 µs | 8.32 µs | -51.2 dBc | 0.90 dB | 0.25 dB |
| ss_hot | 0.92 µs | 7.46 µs | -54.9 dBc | 0.91 dB | 0.25 dB |
| ff_cold | 1.02 µs | 7.90 µs | -48.1 dBc | 0.82 dB | 0.25 dB |

Relock and the frequency step run the RTL in Icarus through cocotb with the model as its analog half. Relock rose from 0.50 to 0.62 µs to the figures above when the ring's band plates got their keepers, which has not been traced yet. The model takes a PFD reset pulse of 300 ps, three equal ring stages and a DAC gain error of 5 % after the trim. The trim bench on transistors gives 2.6 to 3.8 % at DC over five mismatch samples at each corner, and up to 5.8 % in charge at ff_cold (README).

Closed loop on transistors at 960 MHz (bench `loop` in the same run, two-run form):

| Corner | Frequency error, settling run | Settling to 50 ps | Wrong divider periods, transistor run | `vctrl` against the lag | Model against transistors |
|---|---|---|---|---|---|
| tt | 34 ppm | 1.06 µs | 0 of 9 | yes | 4.4 % |
| ss_hot | 36 ppm | 1.10 µs | 0 of 9 | yes | 9.8 % |
| ff_cold | 22 ppm | 1.04 µs | 0 of 9 | yes | 8.7 % |

## Jitter budget

At tt (bench `model` in the same run, model, estimate from simulated sensitivities and device noise, reference ideal):

| Source | 500 MHz | 730 MHz | 960 MHz |
|---|---|---|---|
| Ring | 5.27 ps | 4.26 ps | 4.65 ps |
| DAC pulse width, M_DAC = 2 | 3.99 | 2.25 | 1.02 |
| DAC device noise | 3.33 | 2.85 | 2.16 |
| Modulator residue after cancellation, 5 % gain error | 2.32 | 1.90 | 1.15 |
| Pump device noise | 1.76 | 1.58 | 1.26 |
| Requantization | 1.45 | 1.19 | 0.72 |
| Total (root sum of squares) | 8.08 | 6.24 | 5.54 |

The bias block's noise is counted inside the ring, pump and DAC lines, because those noise decks include it.

## Pump and DAC layout

`cpdac` is drawn by one Magic script (`layout/cpdac.tcl`, `make layout`) from the kit's device generators, in 118 µm by 428 µm (50,467 µm², the lvs check of `signoff run signoff/cpdac.toml`). Every device is a stack of one-finger units. The UP and DN pump mirrors, the DAC's sink and source cells with their references, the icp legs and the short trim legs each sit in common-centroid rows with dummies at both ends, and the replica amplifier's pairs are interleaved. The long trim legs (MCU2..0, MCD2..0) sit in rows of their own. Each row has its own tap ring.

![cpdac layout](plots/cpdac_layout.png)

The plot is `layout/plot_cpdac.py` run by KLayout on the drawn GDS, turned a quarter to the left. The benches simulate the project's capacitance-only extraction with the drawn units merged back into m (`make extract`), which holds every net's capacitance of Magic's flat extraction (3,707 fF on the ports).

| Figure at tt | Schematic | Extracted |
|---|---|---|
| Pump current at code 32, UP and DN | 50.9 and 51.1 µA | 50.93 and 51.07 µA |
| DAC gain at trim 32, sinks at 8 and 39 LSB | +3.3 and +4.3 % | +6.52 and +3.76 % |
| DAC gain at trim 32, sources at 8 and 39 LSB | +3.7 and +2.1 % | +2.84 and +2.37 % |

These are `benches/cpdac_tb.sp` run by hand on the schematic and on the merged extraction. The single sink cell of 8 LSB reads higher on the layout, because its inverter output carries 17 fF of wire against 9 fF on the others.

## Power

The analog supply draws 2.03 mW locked at 960 MHz at tt (bench `loop`, transistor run, extracted `cpdac` and schematic others, `.ci/run` at 6cc9d32), 1.72 mW at ss_hot and 2.61 mW at ff_cold. The logic's power comes with its routed netlist. The tap ladder draws 0.84 mW while `pre` is high (precharge and standby) at tt. In standby the ring still draws about 1.4 mA at tt with `en` low (its ring deck, schematic), because its starving mirror and reference keep running, so standby power is not yet low (listed in `signoff/pending`).
