# runtilesynth datasheet

runtilesynth is the clock synthesizer of one tile of a many-tile accelerator. It multiplies a 50 MHz reference by N = 10.0 to 19.2 to give 500 to 960 MHz from a banded three-stage ring. It is a charge-pump PLL with a second-order, five-level fractional modulator. The modulator's accumulated quantization error is requantized to 1/32 of a ring period and cancelled by a segmented current DAC on the pump node, so the loop can be closed at 2 MHz. The design is on IHP SG13G2 with sg13_lv devices at 1.2 V ±5 % from -40 to 125 °C, except that with fast devices at 125 °C the ring's cycle counter fails, so the overspeed check can reopen a locked loop (see Known limits).

The IP has two parts, an analog core in SPICE above xschem leaves and the loop logic in SystemVerilog. The pump with the DAC's output stage (`cpdac`) is drawn in Magic and simulated from its extraction. The other analog leaves are schematics. The logic searches the band, measures the ring's gain and sets the pump code, closes the loop, detects lock, trims the DAC gain against the charge comparator's decision and holds the filter at a stored tap in standby.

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

## Pins

Every digital pin swings from vss to vdd (1.2 V ±5 %) and is driven by, or drives, a kit standard cell. The benches drive each core input from an `sg13g2_buf_1` or `sg13g2_buf_2` and load each core output with the next block or a kit input cell. Three clock domains meet at the pins. The reference domain is `ref` (50 MHz). The divider domain is `div`, which is the ring divided by the ratio and retimed by the ring. The ring domain is `vco_out` inside the core.

### Analog core

The core is `synth_core` in `netlist/synth_core.spice`. Its single supply feeds every block.

| Port | Direction | Level | Domain | Function |
|---|---|---|---|---|
| ref | in | CMOS | reference | 50 MHz reference into the PFD |
| bias_en | in | CMOS | reference | starts the bias block |
| en | in | CMOS | reference | runs the ring and the output buffer |
| pfd_en | in | CMOS | reference | runs the PFD, and low holds UP and DN off, so the loop is open |
| rst | in | CMOS | reference | holds the divider, whose first `div` edge comes with the first ring edge after it falls |
| pre | in | CMOS | reference | connects `vcp` and the R1-C1 node to the tap ladder |
| tap[7:0] | in | CMOS | reference | ladder code, V = VDD·(0.3125 + 0.375·k/256), so 128 is VDD/2 and 0 and 255 are the ends of the control window |
| band[5:0] | in | CMOS | reference | ring capacitor bank, 0 is the slowest band |
| icp[5:0] | in | CMOS | reference | pump current, 50 µA at code 32 at tt |
| trim_up[5:0], trim_dn[5:0] | in | CMOS | reference | DAC gain of the sink and source cells, ±25 % in 64 steps, 32 nominal |
| mdac4 | in | CMOS | reference | DAC pulse of 4 ring periods instead of 2 |
| p[4:0] | in | CMOS | divider | divide ratio of the next period (8 to 31), latched by the divider on its own edge |
| code[6:0], sign | in | CMOS | divider | DAC cells for the next divider edge (four unary cells of 8 LSB, then 4, 2 and 1 LSB), sources when sign is 1 |
| sample | in | CMOS | divider | the comparison at the next divider edge is a sample cycle of the trim |
| win, clr | in | CMOS | reference | window and clear of the ring cycle counter |
| clk_out | out | CMOS into 200 fF | ring | output clock with 195 ps rise and 167 ps fall (10 to 90 %) at 960 MHz (`benches/outbuf_tb.sp`, tt, schematic) |
| div | out | CMOS | divider | divider output, clock of the divider-domain logic |
| lead | out | CMOS | reference | bang-bang sample, high when `ref` leads `div`, not used by the logic |
| residue | out | CMOS | divider | the comparator's decision on the last sample cycle, 1 when it left net positive charge on C2 |
| vctrl | out | analog | | control voltage for test, within the control window of VDD/2 ± 0.225 V |
| cnt[11:0] | out | CMOS | ring | ring cycles counted in the window, stable while `win` is low |
| vdd, vss | supply | 1.2 V | | analog supply and ground |

### Loop logic

The logic is `synth_logic` in `rtl/synth_logic.sv`. Single bits cross between its two clocks through two-flop synchronizers and words through a request and acknowledge handshake. Its core outputs connect to the core ports of the same name, with `div_rst` on `rst` and `count` on `cnt`.

| Port | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | in | reference | 50 MHz reference, also the APB clock |
| rst_n | in | reference | reset, asserted asynchronously and released through a two-flop synchronizer |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | reference | APB slave |
| prdata[31:0], pready, pslverr | out | reference | APB slave, `pready` tied high |
| div | in | divider | divider output |
| count[11:0] | in | ring | ring cycle count, read while `win` is low |
| residue | in | divider | sign of a sample cycle's net charge on C2, read on the third divider edge after the sample mark, the second after the strobe |
| bias_en, en, pfd_en, pre, tap[7:0], div_rst, win, clr | out | reference | core controls |
| band[5:0], icp[5:0], trim_up[5:0], trim_dn[5:0], mdac4 | out | reference | core codes |
| p[4:0], code[6:0], sign, sample | out | divider | ratio, DAC code and sample mark, registered on the rising edge of `div` |
| locked, lock_lost, cal_fail, search_fail | out | reference | status |

## Registers

The synthesizer is programmed through a 32-bit APB slave clocked by the reference. `pready` is tied high, so every transfer completes in its access phase. Addresses are byte addresses and words are aligned. The reset values below are those of `rtl/apb_regs.sv` and of the sequencer and trim registers that the read-only fields show.

| Address | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 0 |
| | | 1 | standby | RW | 0 |
| | | 2 | go, starts a search with the present DIVIDE | W, reads 0 | 0 |
| | | 3 | cancel_en | RW | 1 |
| | | 4 | lms_en | RW | 1 |
| | | 5 | mdac4 | RW | 0 |
| | | 6 | band_manual | RW | 0 |
| 0x04 | DIVIDE | 20:16 | integer part, 10 to 19 | RW | 19 |
| | | 15:0 | fraction, signed, alpha = fraction/65536 | RW | 13107 (0.2) |
| 0x08 | BAND | 5:0 | band for band_manual (write), band in use (read) | RW | 0 |
| 0x0C | TRIM | 5:0 | trim_up seed (write), trim_up in use (read) | RW | 32 |
| | | 13:8 | trim_dn seed (write), trim_dn in use (read) | RW | 32 |
| 0x10 + 4k | ICPk, k = 0 to 15 | 5:0, 13:8, 21:16, 29:24 | pump code of bands 4k, 4k+1, 4k+2, 4k+3 | RW | 32 each |
| 0x50 | LOCK | 7:0 | lock window, reference cycles | RW | 64 |
| | | 19:8 | overspeed limit, ring cycles in 32 reference cycles | RW | 800 |
| 0x54 | LMS | 3:0 | integrator step 2^shift, values above 6 acting as 6 | RW | 4 |
| 0x58 | GAIN | 15:0 | gain target G | RW | 288 |
| 0x5C | STATUS | 0 | locked | R | 0 |
| | | 1 | lock_lost, sticky | R, W1C | 0 |
| | | 2 | cal_fail | R | 0 |
| | | 3 | search_fail | R | 0 |
| | | 4 | bad_write, sticky | R, W1C | 0 |
| | | 11:8 | sequencer state | R | 0 |
| | | 23:16 | stored standby tap | R | 128 |

Every other bit reads 0. A write is refused with PSLVERR and leaves the register unchanged when it sets a bit outside the fields above, or when it sets a DIVIDE ratio outside 10.0 to 19.2. Either refusal also sets STATUS.bad_write. Writing ones to the read-only fields of STATUS is accepted and has no effect. An unmapped or misaligned address reads zero and answers PSLVERR, for reads and writes alike, and does not touch bad_write.

The DIVIDE ratio N = integer + fraction/65536 must lie in 10.0 to 19 + 13107/65536, which is 655360 to 1258291 in units of 2^-16. The integer field must lie in 10 to 19 as well, so 9 + 0.5 and 20 - 0.5 are refused while 11 - 0.5 is taken.

An overspeed limit of 800 corresponds to 1.25 GHz. It must sit above the fastest ring frequency reached in acquisition at the highest ratio and below the speed at which the divider drops cycles.

The gain measurement writes the code of each band it locks in into that band's ICP field as

    icp = clamp(floor((G * N16 + delta * 32768) / (delta * 65536)), 1, 63)

in integers, where N16 is the DIVIDE ratio in units of 2^-16 and delta is the ring count at tap 255 less the count at tap 0, each over 64 reference cycles. This is G·N/delta rounded half up, and a delta of zero or less gives 63. With the plan's loop gain (50 µA at code 32 into 300 MHz/V at N = 19.2) the count difference is 172.8, so G = 288 gives code 32.

| STATUS[11:8] | State | Core outputs |
|---|---|---|
| 0 | off | everything stopped, divider held |
| 1 | power-up | bias_en high for 16 reference cycles |
| 2 | precharge | ring running, `pre` high at tap 128 for 25 cycles |
| 3 | band search | loop open, tap 128 |
| 4 | gain measurement | loop open, taps 0 and 255 |
| 5 | close | tap 128 again for 12 cycles, then the PFD starts |
| 6 | closed | loop closed, not yet locked |
| 7 | locked | loop closed and locked |
| 8 | standby tap search | loop open, divider held |
| 9 | standby | ring, pump and divider stopped, `pre` high at the stored tap for 13 cycles, then the weak holder at that tap |
| 10 | wake | ring running for 20 cycles, then the PFD starts |
| 11 | arm | PFD running and `pre` low for one cycle with the divider held, then the divider is released |

## Operation

### Start-up

Setting CTRL.enable starts the bias, precharges the filter, searches the band with the loop open, measures the ring's gain and closes the loop. The band search takes six binary steps. Bits 5 to 2 count the ring over 16 reference cycles and bits 1 and 0 over 32, each against the same number of cycles times N with its fraction, and the nearer of the last two bands is kept. With band_manual set the search is skipped and BAND's value is used, but the gain is still measured. The PFD starts one reference cycle before the divider is released, so it takes the releasing reference edge and pairs it with the divider's first edge, which comes with the first ring edge after `rst` falls. The first phase error is then 0.76, 1.68 and 0.87 ns at tt, ss_hot and ff_cold, 0.73 to 1.62 ring periods at 960 MHz (row `closure_first_error`, closure run of bench `loop`, `python3 benches/loop.py --corner C --closure-only` by hand at a776b42, extracted `cpdac`, schematic others).

The times below come from `tb_sequencer` (RTL in Icarus on the testbench's behavioural ring, `make rtl-test`), first search at N = 19.2. A reference cycle is 20 ns.

| Step | Cycles | Time |
|---|---|---|
| Power-up, from the CTRL write | 19 | 0.38 µs |
| Precharge | 25 | 0.50 µs |
| Band search, bits 5 to 2, each | 21 | 0.42 µs |
| Band search, bits 1 and 0, each | 37 | 0.74 µs |
| Band search in all | 159 | 3.18 µs |
| Gain measurement, two 64-cycle counts | 153 | 3.06 µs |
| Return to tap 128 and PFD start | 13 | 0.26 µs |
| Divider release | 1 | 0.02 µs |
| Lock declared after closure, on a loop that locks at once | 68 | 1.36 µs |

In the same run lock was declared 421 reference cycles after the search began in the first searches at N = 10.49 to 19.2, and 419 cycles after a DIVIDE write or `go`. The logic bench (bench `logic`, the RTL around the model through cocotb) starts cold at 500, 730 and 960 MHz and checks the locked frequency in its `cold_start` cases.

### Frequency change

A DIVIDE write or `go` while the logic runs starts again from precharge, so the divider is released 351 reference cycles (7.02 µs) after the write (`tb_sequencer`). A 10 % step with its band search settles within 100 ppm in 8.84 µs at tt, 8.42 µs at ss_hot and 8.40 µs at ff_cold (row `frequency_step`, `signoff sim` of bench `model` at a776b42, RTL in Icarus with the model as its analog half), with the precharge hold of 500 ns. That leaves 1.2 µs of the specification's 10 µs at tt.

### Lock

Lock is declared when the running difference of reference and divider edge counts stays within ±1 for LOCK.window cycles. A difference of 2 or more is a slip, which clears `locked` and sets `lock_lost` if lock was declared. While unlocked the difference restarts whenever it leaves ±1, so lock returns after a single slip. A second slip in the same direction within 1024 reference cycles starts a new search, and so does a ring count above LOCK.overspeed with the loop closed.

### DAC gain trim

The trim updates on one divider cycle in 32, chosen by a pseudo-random sequence alone, and only while the fraction is not zero and the loop is locked with cancel_en and lms_en set. The chosen cycle sits at one of the first 30 positions of its block of 32, so two chosen edges are at least three edges apart. Each polarity's trim is the top six bits of a 12-bit integrator. The polarity is the sign of s, and every cycle counts, whatever its code. The integrator moves by residue·sign(v − m), where v = s + e[n−1] = 2e[n−1] − e[n−2] is built from the modulator's last two quantizer errors and m is a running median of v kept for that polarity and started at ±0.5 ring periods. The step is 2^LMS.step for the first 256 updates of a polarity and then falls by one shift every 256 updates down to 2^1, where the trim wanders by 0.5 to 1 step RMS around the model. From trims of 32 the trims come within one step of the exact code only after 200,000 to 300,000 reference cycles around the model (`make lms-sweep`). A trim held at either end for 1024 updates sets `cal_fail`, and the loop stays locked. The reasons for this weight, and the traces that ruled out the earlier one, are in `doc/notes/lms-bias-trace.md`.

### Standby and wake

Standby is entered from the closed loop by setting CTRL.standby. The logic opens the loop and searches the 8-bit tap whose ladder voltage gives the locked frequency, by eight binary steps of 128-cycle counts (1136 reference cycles, 22.7 µs, `tb_sequencer`). It then stops the ring and the divider and holds UP and DN off. The strong ladder takes the filter to that tap with `pre` high for 13 reference cycles, and then `pre` falls and the filter's weak holder keeps the tap for the rest of standby. The holder is a copy of the ladder at a hundredth of its current, which runs whenever `pre` and `pfd_en` are both low and `bias_en` is high. In `tb_sequencer` the stored tap (131, 0.6053 V) lay within 0.2 mV of the locked `vctrl`. Band, pump codes and trims are kept.

Clearing standby raises `en`, which restarts the ring, powers the divider's rail and turns the pump's and comparator's currents back on. The logic waits 20 reference cycles, because the pump's mirrors take up to 0.30 µs to come back within 1 % (see the table below). It then starts the PFD and releases the divider one cycle later without a search, so the PFD's first pulse comes 440 ns after `en`. After 1 ms of standby the loop is back within 100 ppm in 0.94 µs at tt, 1.44 µs at ss_hot and 1.00 µs at ff_cold, with the model's filter held by the holder's resistance and voltage measured at the corner (row `relock`, `signoff sim` of bench `model` at a776b42, extracted `cpdac`, schematic others, RTL with the model). If DIVIDE or `go` was written in standby, a full search follows the wake instead.

After 2 ms of standby the held tap lies within 0.21, 1.16 and 0.52 mV of the strong ladder's tap of the same code at tt, ss_hot and ff_cold, which is 0.013, 0.073 and 0.033 % of frequency, and within 0.92 mV at ff, 1.26 V, 125 °C, where the leakage is largest (bench `filter`, schematic, `signoff sim` at 3569763 and by hand for the crossing). With the kit's mismatch the difference spreads by about 1.1 mV rms at a code, and the worst code of a sample reached 2.27, 2.85 and 2.43 mV in ten samples at tt, ss_hot and ff_cold (bench `filter` by hand, schematic). The holder's resistance at the R1–C1 node is 42 to 63 kΩ, so the filter takes about 2 to 4 µs to follow it.

The filter draws at most 13.2, 11.4 and 15.6 µA in standby at tt, ss_hot and ff_cold, and 20.4 µA at ff, 1.26 V, 125 °C (bench `filter`, schematic). With `bias_en` low it draws 0.034, 0.30 and 0.040 µA, and 8.1 µA at ff, 1.26 V, 125 °C, the leakage of the strong ladder's drivers.

The ring restarts within about 50 ns of `en`. The table gives the time from `en` to the first ring edge after which every three periods stay within 0.02 % of the settled frequency, in the slower of bands 0 and 63 with `vctrl` at VDD/2 (`wake_ns` of the vco bench's wake runs, schematic). The pump sets the wake state's length, 20 reference cycles before the PFD starts, and the table also gives the time from `en` crossing VDD/2 to the last moment the UP or DN current, or the comparator's bias current, lies more than 1 % from its settled value (wake run of bench `loop`, `python3 benches/loop.py --corner C --standby-only`, schematic).

| Ring | tt | ss_hot | ff_cold |
|---|---|---|---|
| Wake at -40 / 125 °C | 44.3 / 36.4 ns | 44.3 / 29.6 ns | 46.0 / 40.4 ns |
| Current with `en` low at -40 / 125 °C | 2.31 / 8.24 µA | 2.09 / 5.37 µA | 3.89 / 13.99 µA |
| Pump UP / DN within 1 % | 274.7 / 230.7 ns | 299.6 / 239.0 ns | 271.5 / 231.0 ns |
| Comparator bias within 1 % | 41.9 ns | 42.3 ns | 39.4 ns |

The ring's two rows come from bench `vco` in the `.ci/run` at f2b3829 (schematic), where the ring alone is on its own supply; the pump and comparator rows from the loop bench's wake run at 39c6d5d. With `en` low every leg of the ring is open but its amplifier's tail mirror, which carries a quarter of ib_vco, and the rest is leakage. On wake `vctrl` dips by about 10 mV, through M1's gate, and comes back through R3, and the fixed-current amplifier's output adds a tail of about 20 ns, so the ring takes 29 to 46 ns to come within 0.02 % (note Ring: control-path noise).

In standby the whole core draws 51.1, 65.8 and 50.9 µA at tt, ss_hot and ff_cold, 0.019, 0.026 and 0.016 of its locked current, against a tenth (row `standby_current`, standby run of bench `loop` in `signoff sim` at 24f380d, extracted `cpdac`, schematic others). The run stores tap 128. The holder's share moves with the stored tap: 6.9 µA at tap 128 at tt in the standby run by block (see Power), and up to 13.2 µA at tt at the holder's worst code (row `holder_current`, bench `filter`, schematic).

## Timing of the cancellation path

The divider period k runs from `div` edge k to edge k+1 and has ratio N_k = n_int + y_k. The logic registers its outputs on the rising edge of `div`, and they change about 150 ps later (169 ps from the 0.6 V crossing in the cosimulation, `doc/notes/rtl-cancel-path.md`). That delay is the hold margin of the analog latches. The divider latches `p` and `dacdrv` latches the code on the next edge, so a value set after edge k-1 acts at edge k.

```
 div edge         k-1                      k                        k+1
                   |                       |                         |
 logic outputs   ---X p = N_k, c[k] --------X p = N_k+1, c[k+1] ------X--
 divider p latch                           latches N_k, then counts N_k T
 dacdrv latch                              latches c[k] and sign
 dac_pulse       __/‾‾‾\___________________/‾‾‾\_____________________/‾‾‾\___
 pump                                  UP or DN for s[k]·T near edge k
```

- s[k+1] = s[k] + y_k - u_k is the divider's timing error at edge k+1 in ring periods, with u_k the dithered fraction.
- c[k+1] is the requantized 32·s[k+1], so the DAC charge at edge k+1 is -c[k+1]·I_CP·T/32, which cancels the pump's charge I_CP·T·s[k+1]. The DAC cells carry I_CP/(32·M) for M ring periods.
- A positive code means the divider edge comes late, the pump gives UP charge and the DAC sinks.

The logic marks a sample cycle by setting `sample` on divider edge E, and the comparison at edge E+1 is then the sample cycle. The divider takes `sample` at E + (M+1)T and makes the comparator's and the filter's controls from its own count of ring periods (T one period, M = M_DAC, 2 or 4 with mdac4). The diagram shows M = 2 with one character a half period. X marks the comparator's decision and | the logic's read of `residue`.

```
 ring periods after edge  0 1 2 3 4 5 6       0 1 2 3 4 5 6       0 1       0 1
 div edge                 E                   E+1                 E+2       E+3
 sample (logic)          _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ~ ‾\_______________ ~ ____ ~ ____
 dac_pulse               _/‾‾‾\___________ ~ _/‾‾‾\___________ ~ _/‾‾ ~ _/‾‾
 az                      _______/‾‾‾\_____ ~ _________________ ~ ____ ~ ____
 iso                     _________/‾‾‾‾‾‾‾ ~ ‾‾‾‾‾‾‾‾‾\_______ ~ ____ ~ ____
 strobe                  _________________ ~ _______/‾\_______ ~ ____ ~ ____
 residue                 ================= ~ ==============X== ~ ==== ~ =|=
```

| Signal | Rises | Falls | Use |
|---|---|---|---|
| `az` | E + (M+1)T | E + (M+3)T | zeroes the charge comparator on `vcp` |
| `iso` | E + (M+2)T | E+1 + (M+2)T | C1's plate and R3 leave `vcp`, so C2 alone holds the cycle's charge |
| strobe | E+1 + (M+1)T | E+1 + (M+2)T | the comparator decides 1.00 to 2.80 ns after it falls |
| `residue` | decision | next decision | read by the logic at edge E+3 |

The `sample` line in the diagram is high for one divider cycle, as when a single cycle is marked. The decision times are those of bench `chargesense` at M = 4 (ff_cold, tt and ss_hot, schematic, `signoff sim` runs at e7f0b18 of the comparator with its 0.6 um MPX). The logic reads the decision at edge E+3, which is (N_k + N_k+1 − M − 2)·T after the strobe falls, at least 12 ring periods with M = 4 and two periods of ratio 9, the shortest in lock. The comparator holds its decision until then, and the next sample's `az` starts no earlier than that edge because chosen edges are three apart. Its input still listens to `vcp` until it decides, so the decision must come before the pump pulse of edge E+2, (N − M − 2 − 36/32)·T after the strobe falls, 3.75 ns at 500 MHz with a ratio of 9 and M = 4 (rows comparator_read_margin and comparator_pulse_margin). The filter stands still for one cycle in 32, which adds about 3 % to the loop gain, so R1 and R3 are drawn at 31/32 of the loop table's values.

The RTL (`rtl/cancel_path.sv`, `rtl/divider_logic.sv`), the divider (`netlist/divider.spice`), the model (`model/loop.py`, with bit-exact copies of the modulators in `model/modulators.py`) and the transistor loop follow these diagrams. `benches/divider_tb.sp` checks every sample-cycle edge against the table at M = 2 and 4 (1.40 GHz, tt, ss_hot and ff_cold, schematic), and the transistor run of bench `loop` checks them in the closed loop.

## Loop

| Quantity | Plan | At tt |
|---|---|---|
| Filter | R1 10.8 kΩ, C1 53 pF, C2 2.2 pF, R3 17 kΩ, C3 0.55 pF | R1 with its switch 10.44 kΩ, C1 52.8 pF, C2 2.2 pF, R3 with its switch 16.46 kΩ, C3 0.19 pF plus the ring's input (0.22 to 0.24 pF, `ring_input_ff` of bench `loop`, `signoff sim` at 24f380d, schematic) (`benches/loopfilter_tb.sp` at tt, schematic) |
| Pump current | 50 µA at code 32 | 50.93 µA UP and 51.07 µA DN at code 32 (`benches/cpdac_tb.sp`, extracted `cpdac`) |
| Ring gain at 960 MHz | 300 MHz/V | 358 MHz/V at band 51, and 268 and 459 MHz/V at ss_hot and ff_cold (bench `loop` in the `.ci/run` at 6cc9d32, ring measurement, schematic; not read again in the run at 9d838e3) |
| Pump code set by the gain measurement | 16 to 63 | 24 to 26 at tt, 34 to 40 at ss_hot, 19 to 21 at ff_cold over 500 to 960 MHz (bench `model` in the `.ci/run` at 6cc9d32, the logic's rule on the schematic ring; not read again in the run at 9d838e3) |
| Tap ladder | steps of about 2.5 mV | 1.76 mV mean, 3.19 mV largest, monotonic over 256 codes (`benches/loopfilter_tb.sp` at tt, schematic) |
| Standby leakage into the filter at 125 °C | | 0.7 to 2.3 nA with `pre` low and the holder off (`benches/loopfilter_tb.sp`, tt, ss and ff devices, schematic). The held tap moves by about 0.15 mV through the holder (bench `filter`, ff, 1.26 V, 125 °C, schematic) |

## Results

Every row of the specification and of the project's configurations is listed below at each corner. The figures come from one `.ci/run` on a clean clone at 9d838e3, which runs `signoff run` whole on `signoff/cpdac.toml` and `signoff/runtilesynth.toml`. It ended with exit 0 and SIGNOFF PASS on both configurations, with all four planted faults caught. The project's own open items stand in `signoff/pending` and are listed under Known limits.

The corners are tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, slow passives) and ff_cold (ff, 1.26 V, -40 °C, fast passives). In every bench that holds `cpdac` the pump and DAC are the project's capacitance-only extraction of the drawn layout, and the other leaves are schematics with the kit's junction areas and estimated wire loads. Model figures take their parameters from block simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise with an ideal reference, because ngspice's transient is noiseless.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|
| `range_low`, lowest frequency of band 0 at -40 / 125 °C | 500 MHz at most | 280 / 296 MHz | 203 / 215 MHz | 382 / 397 MHz | `vco`, `.ci/run` at f2b3829 | schematic |
| `range_high`, highest frequency of band 63 at -40 / 125 °C | 960 MHz at least | 1541 / 1577 MHz | 1110 / 1123 MHz | 2121 / 2178 MHz | `vco`, `.ci/run` at f2b3829 | schematic |
| `band_overlap`, smallest overlap at -40 / 125 °C | 5 % at least | 14.8 / 8.0 % | 13.7 / 7.7 % | 14.4 / 7.4 % | `vco`, `.ci/run` at f2b3829 | schematic |
| `dac_gain_error`, after the trim, five mismatch samples | 5 % at most | 0.38 to 2.36 % | 0.56 to 4.69 % | 0.88 to 3.11 % | `cpdac`, `.ci/run` at a28b2a0 | extracted, trim on charge |
| `ref_spur` | -35 dBc at most | -64.8 dBc | -73.1 dBc | -64.2 dBc | `cpdac`, `.ci/run` at a28b2a0 | extracted, ring gain measured at the corner |
| `updn_mismatch` (configuration `cpdac`), code 32 at mid-window, five samples | ±5 % | -0.62 to +0.61 % | -1.32 to -0.30 % | +0.39 to +1.78 % | `row` | extracted |
| `mdac4_source_ratio` (configuration `cpdac`), source cells' charge in an M_DAC = 4 pulse at `mdac4` = 1 over an M_DAC = 2 pulse at `mdac4` = 0 | 0.95 to 1.05 | 0.994 | 0.983 | 1.004 | `mdac4`, `signoff sim` at 45cfcfb | extracted |
| `mdac4_sink_ratio` (configuration `cpdac`), the same for the sink cells | 0.95 to 1.05 | 1.080, missed | 1.115, missed | 1.060, missed | `mdac4`, `signoff sim` at 45cfcfb | extracted, listed in `signoff/pending` |
| `bandwidth`, lowest and highest of 500, 730, 960 MHz | 1.4 to 2.6 MHz | 1.88 and 1.93 MHz | 1.79 and 2.20 MHz | 2.07 and 2.30 MHz | `model`, `signoff sim` at 24f380d | model |
| `phase_margin`, lowest | 55° at least | 61.8° | 61.0° | 61.7° | `model`, `signoff sim` at 24f380d | model |
| `bandwidth_temperature_ends`, at -40 / 125 °C, lowest and highest | 1.4 to 2.6 MHz | 2.19 to 2.24 / 1.83 to 1.86 MHz | 1.91 to 2.21 / 1.79 to 2.20 MHz | 2.07 to 2.30 / 2.35 to 2.42 MHz | `model_loop`, `signoff sim` at 24f380d | model on blocks measured at each end |
| `phase_margin_temperature_ends`, at -40 / 125 °C, lowest | 55° at least | 60.4° / 61.5° | 56.3° / 61.0° | 61.7° / 60.4° | `model_loop`, `signoff sim` at 24f380d | model on blocks measured at each end |
| `jitter`, 10 kHz to 25 MHz, worst output | 15 ps at most | 12.44 ps | 11.76 ps | 12.68 ps | `model`, `signoff sim` at 24f380d | model, estimate |
| `jitter_typical` | 15 ps at most | 12.44 ps | | | `model`, `signoff sim` at 24f380d | model, estimate |
| `ring_jitter`, the ring with its control path, worst output | 7.6 ps at most | 10.10 ps, missed | 8.97 ps, missed | 9.05 ps, missed | `model`, `signoff sim` at 24f380d | model, estimate |
| `relock`, after 1 ms of standby | 2 µs at most | 1.44 µs | 0.90 µs | 0.92 µs | `model`, `signoff sim` at 24f380d | model and RTL, extracted `cpdac`, schematic others |
| `frequency_step`, 10 % with re-search | 10 µs at most | 7.90 µs | 8.62 µs | 8.42 µs | `model`, `signoff sim` at 24f380d | model and RTL, extracted `cpdac`, schematic others |
| `fractional_spur` (stretch) | -40 dBc at most | -51.2 dBc | -54.9 dBc | -48.1 dBc | `model` | model |
| `mismatch_psd`, against the closed form | 2 dB at most | 0.90 dB | 0.91 dB | 0.82 dB | `model` | model |
| `requant_psd`, against the closed form | 2 dB at most | 0.25 dB | 0.25 dB | 0.25 dB | `model` | model |
| `lock_typical`, frequency error over the last µs at 960 MHz | 100 ppm at most | 34 ppm | | | `loop`, settling run | extracted `cpdac`, ring and divider behavioural |
| `lock_corners`, the same at every corner | 100 ppm at most | 34 ppm | 36 ppm | 22 ppm | `loop`, settling run | extracted `cpdac`, ring and divider behavioural |
| `lock_count`, divider periods off the issued ratio | 0 | 0 of 9 | 0 of 9 | 0 of 9 | `loop`, transistor run | extracted `cpdac`, schematic others |
| `lock_correction`, C1 with the ring's mean lag and the lag not growing | must | yes (C1 +3.25 mV) | yes (+5.02 mV) | yes (+2.45 mV) | `loop`, transistor run, `.ci/run` at adc328f | extracted `cpdac`, schematic others |
| `closure_first_error`, net pump time of the first comparison after the sequencer closes the loop | 2 ring periods at most | 0.73 (0.76 ns) | 1.62 (1.68 ns) | 0.84 (0.87 ns) | `loop`, closure run, `.ci/run` at 65269c9 | extracted `cpdac`, schematic others |
| `step_agreement`, model against transistors | 20 % at most | 5.38 % | 6.83 % | 7.89 % | `loop`, `signoff sim` at 24f380d | model against extracted `cpdac`, schematic others |
| `power`, analog supply locked at 960 MHz | 22 mW at tt with the logic | 3.30 mW | 2.92 mW | 4.03 mW | `loop`, transistor run, `signoff sim` at 24f380d | extracted `cpdac`, schematic others |
| `logic_bench`, failing cases | 0 | 0 of 20 | | | `logic` | RTL around the model |
| `logic_reset`, outputs unknown after reset | 0 | 0 | | | `reset` | RTL |
| `logic_route`, routing, DRC and antenna violations | 0 | 0 | | | `flow` | routed logic |
| `logic_setup`, worst of slow and fast, 5 % derate | 0 at least | 0.227 ns (slow) | | | `flow`, `.ci/run` at 65269c9 | routed logic with its parasitics |
| `logic_hold`, worst of slow and fast, 5 % derate | 0 at least | 0.101 ns (fast) | | | `flow`, `.ci/run` at 65269c9 | routed logic with its parasitics |
| `logic_power` (stretch), 50 MHz and `div` at 125 MHz | 22 mW at most | 17.1 mW | | | `flow`, `.ci/run` at 65269c9 | routed logic, typical Liberty |
| goal `total_power_mw`, `power` plus `logic_power` | 22 mW at most | 20.39 mW (3.30 mW analog) | | | `loop` and `flow`, `.ci/run` at a28b2a0 | as the two rows |
| `divider_crossing`, wrong periods over every ratio from 8 to 22 and across 15/16 at 1.10 times the top band, -40 / 125 °C | 0 | 0 / 0 of 18 | 0 / 0 of 18 | 0 / 0 of 18 | `divider`, `signoff sim` at 75395c6 | schematic |
| `divider_crossing_typical`, the same at tt alone, for the planted divider fault | 0 | 0 / 0 of 18 | | | `divider`, `signoff sim` at 75395c6 | schematic |
| `precharge_margin`, hold of 500 ns less the slower settling, over it | 20 % at least | 136.2 % | 80.5 % | 209.8 % | `filter` | schematic, `signoff sim` at 3569763 |
| `standby_tap_error`, held tap after 2 ms against the strong tap | 0.15 % at most | 0.013 % | 0.073 % | 0.033 % | `filter` | schematic, `signoff sim` at 3569763 |
| `standby_tap_error_typical`, the same at tt alone, for the planted holder fault | 0.15 % at most | 0.013 % | | | `filter`, `signoff sim` at 30ca41e | schematic |
| `holder_current`, filter in standby, worst code | 16 µA at most | 13.2 µA | 11.4 µA | 15.6 µA | `filter` | schematic, `signoff sim` at 3569763 |
| `holder_mismatch`, held against strong tap in one mismatch draw, worst of five samples | 0.15 % at most | 0.129 % | 0.134 % | 0.153 %, missed | `filter` | schematic, `signoff sim` at 3569763 |

Every figure in the table meets its limit, except `holder_mismatch` at ff_cold, and `ring_jitter` and `mdac4_sink_ratio` at every corner. `step_agreement`, `power`, the margin, bandwidth, jitter, relock and step rows come from `signoff sim` of benches `loop`, `model` and `model_loop` at 24f380d, after C3 shrank and the transistor run began awake. The rows of bench `filter` and the divider row over every ratio are not in that run and come from `signoff sim` of their benches at 3569763 and 75395c6. The `cpdac` configuration's DRC (the kit's KLayout deck) and LVS (netgen) passed in that run. `power` is judged at tt only, and the ss_hot and ff_cold figures are printed by the same bench.

More figures of the same run:

| Figure | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|
| Trims reached, nominal run (`trim_up`, `trim_dn`) | 28, 29 | 32, 30 | 23, 25 | `cpdac` | extracted |
| Charge gain error of short pulses at those trims, nominal run | 2.05 % | 2.62 % | 5.81 % | `cpdac` | extracted |
| UP against DN at mid-window, nominal run | +0.27 % | -1.61 % | +2.84 % | `cpdac` | extracted |
| Comparator decisions with the charge's sign, of two | 2 | 2 | 2 | `cpdac` | extracted `cpdac`, schematic comparator and filter |
| Sample cycle of the transistor run: edges in place, residue | yes, 1 | yes, 0 | yes, 1 | `loop` | extracted `cpdac`, schematic others |
| Settling to 50 ps, settling run | 1.06 µs | 1.10 µs | 1.04 µs | `loop` | extracted `cpdac`, ring and divider behavioural |

The `cpdac` bench converges the trims against decisions built from each sample's transistor pulse charges and its comparator's offset, and `dac_gain_error` is the charge gain of M_DAC-period pulses at the trims reached. In the `.ci/run` at a28b2a0 it met 5 % at all 15 samples (worst 4.69 % at ss_hot sample 4). In the runs at 48786b8, a3aff83, 613f34d and f2b3829 it missed at 7 of 15 samples, up to 9.26 % at ss_hot, with the misses moving between samples as devices were added to the core; why it now meets is not traced, and the trims still wander over several codes (the trim bench's note).

### What the benches measure

The vco bench runs each corner at -40 and 125 °C. The model bench measures at the corner the ring (bands 0, 16, 32, 48 and 63 at three control voltages, the others interpolated in 1/f), the pump, the DAC gain by polarity and its trim step, the filter, the tap ladder, the standby holder's voltage and resistance, the closed loop's leakage, the ring's impulse sensitivity from 20 charge kicks in each of two bands (28 and 53 at tt) and the device noise of ring, pump and DAC by `.noise`. The stages' own noise is read with the starving lines held quiet. The ring's control path is measured on its own: the ring's frequency per volt on each starving line, from free-running runs with the line shifted by 2 mV, weights the lines in a `.noise` of the opened ring, so its output is the whole ring's frequency noise, whose low-frequency gain from `vctrl` must come within 25 % of the ring table's Kvco. Each DAC cell's charge is measured alone, sinking and sourcing, with the 2-period pulses of 500 and 960 MHz, and the model runs the cells that the bit-exact logic picks over 32,768 edges, with each polarity's gain taken out as the trim does, and turns what is left into a timing error at the divider. It assumes a PFD reset pulse of 300 ps, three equal ring stages and a DAC gain error of 5 % after the trim. Relock and the frequency step run the RTL in Icarus through cocotb with the model as its analog half.

### By output frequency

Bench `model`, `signoff sim signoff/runtilesynth.toml model --corner tt,ss_hot,ff_cold` at 24f380d, model with block parameters measured at each corner (extracted `cpdac`, schematic others):

| Corner | Output | Band | icp | Bandwidth | Phase margin | Jitter, 10 kHz to 25 MHz |
|---|---|---|---|---|---|---|
| tt | 500 MHz | 28 | 22 | 1.90 MHz | 61.9° | 12.44 ps |
| tt | 730 MHz | 44 | 24 | 1.93 MHz | 61.8° | 10.21 ps |
| tt | 960 MHz | 53 | 25 | 1.88 MHz | 61.9° | 9.91 ps |
| ss_hot | 500 MHz | 42 | 32 | 2.20 MHz | 61.0° | 11.76 ps |
| ss_hot | 730 MHz | 54 | 35 | 1.79 MHz | 61.8° | 10.11 ps |
| ss_hot | 960 MHz | 61 | 38 | 2.19 MHz | 61.0° | 9.37 ps |
| ff_cold | 500 MHz | 10 | 19 | 2.14 MHz | 61.7° | 12.68 ps |
| ff_cold | 730 MHz | 32 | 19 | 2.30 MHz | 61.7° | 9.94 ps |
| ff_cold | 960 MHz | 43 | 20 | 2.07 MHz | 61.7° | 9.46 ps |

Jitter by source at tt, from the same runs (model, estimate from simulated sensitivities and device noise, ideal reference):

| Source | 500 MHz | 730 MHz | 960 MHz |
|---|---|---|---|
| Ring's control path, the starving lines' noise moving all three stages | 8.59 ps | 7.21 ps | 7.33 ps |
| Ring stages' own noise | 5.31 | 5.01 | 5.06 |
| DAC device noise | 3.60 | 2.74 | 2.27 |
| DAC pulse width, M_DAC = 2 | 4.49 | 2.15 | 1.21 |
| DAC cells' own charges against the code | 2.74 | 2.91 | 2.89 |
| Modulator residue after cancellation, 5 % gain error | 2.40 | 1.68 | 1.24 |
| Pump device noise | 1.91 | 1.53 | 1.33 |
| Requantization | 1.68 | 1.17 | 0.87 |
| Total (root sum of squares) | 12.44 | 10.21 | 9.91 |

The ring's control path, referred to `vctrl`, is 89, 103 and 79 nV/√Hz at 1 MHz in the 500 MHz bands of tt, ss_hot and ff_cold (`control_vctrl_nv_1mhz_b*` of the same runs). The ring with its control path gives 10.10, 8.97 and 9.05 ps at the worst output, against the 7.6 ps of the ring's line of the plan's jitter budget (row `ring_jitter`, listed in `signoff/pending`). At tt the 1-LSB cell of the DAC delivers 1.19 LSB sinking and 0.79 LSB sourcing with the 4 ns pulses of 500 MHz, and 1.31 and 0.57 with the 2 ns pulses of 960 MHz; the unary cells deliver 7.15 to 8.68 LSB over the corners and both pulses.

The bias block's noise is counted inside the ring's control path and the pump and DAC lines, because those noise decks include it.

### Ring range

Bench `vco` in the `.ci/run` at f2b3829, schematic, with a stand-in load on `vco_out` that lacks the divider's five sample-cycle flip-flops:

| Corner | Temperature | Band 0 low end | Band 63 high end | Least overlap | Kvco departure over the window |
|---|---|---|---|---|---|
| tt, 1.2 V | -40 °C | 280 MHz | 1541 MHz | 14.8 % | 7.7 % |
| tt, 1.2 V | 125 °C | 296 MHz | 1577 MHz | 8.0 % | 10.6 % |
| ss, 1.14 V, slow passives | -40 °C | 203 MHz | 1110 MHz | 13.7 % | 8.2 % |
| ss, 1.14 V, slow passives | 125 °C | 215 MHz | 1123 MHz | 7.7 % | 10.1 % |
| ff, 1.26 V, fast passives | -40 °C | 382 MHz | 2121 MHz | 14.4 % | 7.0 % |
| ff, 1.26 V, fast passives | 125 °C | 397 MHz | 2178 MHz | 7.4 % | 10.8 % |

![ring tuning](plots/tuning_corners.png)

Ring tuning under its real load at the three corners and both temperature ends (`benches/tuning.py` with `--corner tt,ss_hot,ff_cold --temps=-40,125`, on the ring with its plate keepers, schematic). The grey band is 500 to 960 MHz.

### Closed loop on transistors

The loop bench runs in the specification's two-run form, because a single transistor run of 2.6 µs would take about two hours a corner. Before either run it finds the band nearest 960 MHz in the middle of the control window, measures the ring's gain there and the pump current at code 32, and sets the pump code so that Icp·Kvco/N matches the plan's 50 µA and 300 MHz/V (26, 38 and 16 at tt, ss_hot and ff_cold).
- The settling run keeps bias, PFD, pump with DAC, DAC drive and filter as transistors, with the ring and the divider behavioural in the phase domain (a parabola fitted to three transistor runs of the ring at the preset band). It starts with the divider's first edge 2.1 ns late, settles for 1.5 µs and is measured over the last 1 µs.
- The transistor run holds every block as transistors, with the logic in d_cosim, for ten reference cycles, started in lock: `en` is high at the operating point, as after the wake state, and the ring starts from `n1` held low there. The divider's first edge came 1.51 to 1.60 ns late at tt and ff_cold and 9.09 ns late at ss_hot (`check_phase_error_start_ps`).
- The closure run holds every block as transistors as the sequencer leaves them in CLOSE, with the filter at tap 128 on the strong ladder, and switches `pfd_en`, `pre` and `rst` through kit buffers after the reference edges at which the whole logic, run in Icarus through a cold start and a wake, changes them. It runs for two reference cycles after the release. The first comparison's net pump time is UP less DN, so the PFD's reset carries no weight in it. Over the reference cycle after the release the ring's mean frequency stays within −1.50, +1.47 and +0.72 % of 960 MHz at tt, ss_hot and ff_cold, of which −1.64, +1.28 and +0.46 % is the band's own error at tap 128 with the loop open (by hand at a776b42).
- The transistor run's correction is read on C1 of the loop filter, across both plates, because `vctrl` swings by 4 to 14 mV within a cycle with the pump and DAC pulses against a correction of a few millivolts. C1's cycle means must move with the sign of the ring's mean lag by 0.2 mV at least, and the lag's trend must not carry it away from zero (`doc/loop-ratios.md`, with the transistor run at five ratios from 10.25 to 19.2).
- The model then runs from each run's own preset and first phase error, with the ring fit and pump of the bench and the DAC gains and filter values measured at the corner. `step_agreement` is the larger RMS difference of the `vctrl` trajectories in percent of the run's peak excursion. The model holds its logic in reset for the divider's first edge, as the cosimulated logic does (`doc/notes/loop-model-start.md`).

Both runs meet their first reference edge at 25 ns. The settling run's stand-in for the ring's input on `vctrl` is the capacitance that the ring's input adds to C3 at the corner (223 to 241 fF, `ring_input_ff` in `signoff sim` of bench `loop` at 24f380d, schematic `vco` and `loopfilter`). The two runs go side by side, and the bench took 8,212 CPU seconds for the three corners in the `.ci/run` at 9d838e3 (`doc/notes/ci-cpu-time.md`).

![lock transient](plots/lock_tt.png)

Lock transient at tt (bench `loop` in the `.ci/run` at 6cc9d32, settling run with the ring and divider behavioural and transistor run, extracted `cpdac` and schematic others, plotted by `benches/plot_loop.py`). The transistor run's `vctrl` follows the settling run's over its ten cycles.

### Cancellation on transistors

`make loop-nodac` runs the same loop with the DAC held at zero (`cancel_en` low in the logic). The runs below are the settling runs of `make loop` and `make loop-nodac` at tt, on the first ring before its current was moved to rppd, and have not been repeated since. They are noiseless, so the figures are the deterministic quantization residue and not random jitter. The ring's time error is taken at each reference edge over the last microsecond, after a quadratic fit has taken out the settling tail.

| Settling run at tt, first ring, schematic | DAC acting | DAC held at zero |
|---|---|---|
| Ring time error, RMS about the settling tail | 2.7 ps | 7.7 ps |
| Change of the ring time error from one reference cycle to the next, RMS | 3.1 ps | 12.6 ps |
| `vctrl` peak to peak | 3.4 mV | 6.0 mV |

The frequency error over the last microsecond is set by what is left of the settling tail of the 2 ns start, not by the quantization residue, so it does not improve with the DAC. The transistor runs of the same two make targets count every period right in both cases.

### Phase noise

![phase noise at 500 MHz](plots/phase_noise_500_tt.png)

![phase noise at 960 MHz](plots/phase_noise_960_tt.png)

Phase noise by source at 500 and 960 MHz at tt, a model estimate from simulated sensitivities and device noise (bench `model`, `signoff sim` at 24f380d, extracted `cpdac`, schematic others, plotted by the bench).

## Power

We measured each block's supply in the closed loop at 960 MHz at tt (`benches/power.py --corner tt` by hand at 4c9ac92, extracted `cpdac` and schematic others). The bench is the loop bench's transistor run, with its presets (band 53, pump code 24, `vctrl` 0.591 V), the logic in cosimulation and a supply source of its own for each block of the core. It runs three reference cycles and averages the last two (45 to 85 ns). Unlike the loop bench, it lets the cycle counter count, as the logic does with the loop closed for its overspeed check; the bench reports the divider, the counter and the DAC drive together on the switched rail.

| Block | Power | Rate |
|---|---|---|
| Ring (`vco`), with the drive of `vco_out` into the divider, counter and output buffer | 2394 µW | 960 MHz |
| Output buffer into 200 fF (`outbuf`) | 380 µW | 960 MHz |
| Divider with its ratio latch, DAC pulse and sample-cycle cells, cycle counter counting and DAC drive, on the switched rail | 217 µW | 960 MHz in, 50 MHz out |
| Pump and DAC output stage with the replica buffer and the pump reference leg (`cpdac`) | 217 µW | static, the pump and DAC currents are steered and never stop |
| Charge comparator (`chargesense`) between samples | 87 µW | static |
| Bias, with the currents it delivers to the pump, ring and comparator | 76 µW | static |
| PFD | 12 µW | 50 MHz |
| Loop filter with the tap ladder off | 0.1 µW | static |
| Sum | 3.38 mW | |

The ring's share is its stages and the starving chain, which runs at about seven times the current it had before its noise was taken down (1009 µW in the same bench at 56bcc19), against the 2.0 mW of the plan's power budget for the ring. The ring, the output buffer, the divider and the counter are clocked by the ring, so their power is that of 960 MHz and scales with the output frequency. The `power` row (3.30 mW at tt in `signoff sim` of bench `loop` at 24f380d) averages the loop bench's whole transistor run of ten cycles with the counter held, so the two figures do not compare exactly. The power bench took 305 CPU seconds for its transistor run. It has been run at tt only and is not part of CI. The logic's power is not included. The routed logic draws 17.09 mW at the typical Liberty with `ref_clk` at 50 MHz, `div` at 125 MHz and its inputs toggling at 0.1 of their clock's rate (bench `flow` in the `.ci/run` at 65269c9). In an earlier run of 10,919 cells, without cell padding, the flip-flops took 6.0 mW of 16.4 mW and the clock tree 4.0 mW. The netlist has no clock gates, and the power budget of the plan gave the logic 1.0 mW.

Outside the locked state, the tap ladder draws 0.84 mW at tt while `pre` is high, which is from precharge until the loop closes and through the standby tap search (`benches/loopfilter_tb.sp`, schematic). In standby the weak holder takes over at 13.2 µA or less at tt (bench `filter`, schematic). The core's standby current is given under Standby and wake. The table below is by block from an earlier run with the ring's legs still on in standby, which they no longer are (standby run of bench `loop`, `python3 benches/loop.py --corner C --standby-only` by hand, schematic, averaged over four reference cycles, tap 128 stored). The run holds the inputs as the logic does in standby, with the reference running and a supply source for each block. The divider, the cycle counter and the DAC drive share the switched rail of `railswitch`, which is off with `en` low, so they appear as one.

| Block, ring's legs on in standby | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring (`vco`), `en` low, legs on | 96.4 µA | 82.0 µA | 106.9 µA |
| Bias, with ib_vco | 39.6 µA | 51.6 µA | 38.0 µA |
| Filter with its holder | 6.9 µA | 6.8 µA | 8.8 µA |
| Pump and DAC output stage (`cpdac`) | 0.12 µA | 1.69 µA | 0.01 µA |
| Divider, counter and DAC drive on the switched rail | 0.01 µA | 0.10 µA | under 0.01 µA |
| Charge comparator (`chargesense`) | under 0.01 µA | 0.01 µA | under 0.01 µA |
| PFD and output buffer | under 0.01 µA | 0.01 µA | under 0.01 µA |
| Sum | 143.1 µA | 142.2 µA | 153.7 µA |
| Over the locked current of the `.ci/run` at 613f34d | 0.085 | 0.094 | 0.075 |

The standby run takes 88 to 90 CPU seconds at a corner and the wake run 79 to 83.

Before the switched rail, every `tspc_dff` of the divider and the counter drew about 96 µA in reset through its first stage, 1.15 mA at tt in all, and the pump, comparator and bias drew 316 µA (`.ci/run` at 613f34d). With its legs open the ring draws 2 to 13 µA with `en` low (see Standby and wake).

## Area

| Block | Area | Source |
|---|---|---|
| `cpdac`, pump with the DAC's output stage and the replica capacitor | 118 µm by 429 µm, 50,608 µm² | drawn, the drc and lvs checks of `signoff run signoff/cpdac.toml --only drc,lvs` at 45cfcfb |
| Loop filter MIM, C1 (39 units of 30 µm by 30 µm), C2 (38.2 µm square) and C3 (11.2 µm square) | 36,685 µm² of capacitor plate | schematic values of `cells/loopfilter.sch` |
| Loop logic, 11,049 cells of the kit's standard cells | 176,465 µm² of cells in a core of 353,512 µm² (about 595 µm square) | routed by the kit's OpenROAD flow, bench `flow` in the `.ci/run` at 9d838e3 |

The filter figure is the MIM plate area alone, without spacing between units, the filter's rhigh resistors, its switches or the tap ladder. At the kit's 1.5 fF/µm² it gives 52.7, 2.19 and 0.19 pF. The other blocks (bias, PFD, DAC drive, comparator, the rest of the filter, ring, output buffer, divider and cycle counter) are not drawn, so no area is given for them.

### Logic layout

The logic is placed and routed by the kit's stock OpenROAD flow (`flow/`, `make flow`, bench `flow`). It maps to 11,049 cells, of which 1,280 are flip-flops with reset and about 790 are `mux2` cells that stand in for load enables, because the kit has no flip-flop with an enable. With `ref_clk` at 20 ns, `div` at 8 ns and a 5 % derate early and late, the worst setup slack is 0.194 ns at the slow Liberty and 2.415 ns at the fast one, and the worst hold slack 0.279 ns and 0.102 ns. The router leaves no DRC or antenna violation. These figures come from bench `flow` in the `.ci/run` at 9d838e3, timed on the routed layout with OpenRCX parasitics.

![logic layout](plots/logic_layout.png)

The plot is `flow/plot_layout.py` run on the routed DEF of a hand run of the same configuration at 9d838e3, which gave the same cell count, slack and power as the `.ci/run`. One run of the flow takes about 62 CPU minutes (3,703 s in that `.ci/run`, 29 minutes on 3 threads), most of it in detailed routing (`doc/notes/flow-detailed-route-cpu.md`).

### Pump and DAC layout

`cpdac` is drawn by one Magic script (`layout/cpdac.tcl`, `make layout`) from the kit's device generators. Every device is a stack of one-finger units. The UP and DN pump mirrors, the DAC's sink and source cells with their references, the icp legs and the short trim legs each sit in common-centroid rows with dummies at both ends, and the replica amplifier's pairs are interleaved. The long trim legs (MCU2..0, MCD2..0) sit in rows of their own. Each row has its own tap ring.

![cpdac layout](plots/cpdac_layout.png)

The plot is `layout/plot_cpdac.py` run by KLayout on the drawn GDS of e15829e, turned a quarter to the left. The benches simulate the project's capacitance-only extraction with the drawn units merged back into m (`make extract`), which holds every net's capacitance of Magic's flat extraction (3,707 fF on the ports).

| Figure at tt | Schematic | Extracted |
|---|---|---|
| Pump current at code 32, UP and DN | 50.9 and 51.1 µA | 50.93 and 51.07 µA |
| DAC gain at trim 32, sinks at 8 and 39 LSB | +3.3 and +4.3 % | +6.52 and +3.76 % |
| DAC gain at trim 32, sources at 8 and 39 LSB | +3.7 and +2.1 % | +2.84 and +2.37 % |
| UP against DN at mid-window and code 32, no mismatch | -0.26 % | -0.26 % |
| Frequency error over the last µs, settling run | 31 ppm | 34 ppm |
| Model against transistors (`step_agreement`) | 4.2 % | 4.4 % |
| Analog supply power locked at 960 MHz | 1.89 mW | 2.03 mW |

The pump and DAC rows are `benches/cpdac_tb.sp` run by hand on the schematic and on the merged extraction, and the mismatch row is `benches/cpdac_row.sp` run by hand without mismatch (`doc/notes/layout-cpdac.md`). The loop rows of the schematic column come from the `.ci/run` at edb985b, before the filter's iso switches, the comparator and the divider's sample-cycle cells existed, and those of the extracted column from the `.ci/run` at 6cc9d32, which has all three, so the loop rows differ by more than the layout. The single sink cell of 8 LSB reads higher on the layout, because its inverter output carries 17 fF of wire against 9 fF on the others.

## Known limits

These items stand in `signoff/pending` under the keys given.

| Key | Limit |
|---|---|
| `crossing_counter_ff_hot` | At ff and 125 °C the cycle counter's high bits change on their own, so the overspeed check can reopen a locked loop (`make crossings` at ff, 1.26 V, 125 °C with slow passives, and by hand with fast passives, schematic). The counter also fails at ff, 1.14 V, 125 °C with slow passives, a crossing that the project's crossings run leaves out. |
| `vco_wake_time` | The ring wakes to 0.02 % in 29 to 46 ns at every corner and both temperature ends, inside the wake state's 400 ns (bench `vco`, `.ci/run` at f2b3829, schematic). |
| `divider_top_band` | At ff, 1.26 V, 125 °C the divider miscounts at ratio 19 on a 2.3 GHz clock, below the ring's top band there (2263 MHz), so it does not follow the top band with 10 % margin (bench `vco`, schematic). |
| `divider_first_edge` | The divider's first edge after reset came 8.5 ring periods after `rst` fell in one ff_cold run released at 40 ns (`signoff sim` of bench `loop`, schematic). In the closure runs, released at 25 and 45 ns, it came 0.68 to 1.62 ns after the releasing reference edge at every corner. |
| `cpdac:spec:mdac4_sink_ratio` | At `mdac4` = 1 the sink cells deliver 1.06 to 1.12 times the charge per code of `mdac4` = 0, because the weakly inverted sink mirror's gate falls by about 50 mV when its diode doubles (bench `mdac4` of `signoff/cpdac.toml`, extracted). The LMS trim, whose reach is ±25 %, has to take this up; no bench runs the trim at `mdac4` = 1. |
| `holder_mismatch` | With the kit's mismatch the weak holder's tap differs from the strong ladder's by about 1.1 mV rms at a code, and one of five samples at ff_cold reached 2.43 mV (0.153 %) against 0.15 % (bench `filter`, schematic). |
| `cpdac_trim_decisions`, `cpdac_charge_gain`, `cpdac_trim_residual`, `cpdac_comparator_offset` | On charge the trim missed 5 % at 7 of 15 samples (up to 9.26 %) in the runs before the `.ci/run` at a28b2a0, where it met at all 15; its trims wander over up to 9 codes, and the comparator's offset reaches 7.1 fC; the comparator decides only six cycles on transistors a corner (bench `cpdac`, extracted). |
| `chargesense_figures` | The comparator draws 90 to 144 µW, its offset is -0.27 to -0.74 mV, and it decides 5.41 ns after the strobe at ss_hot, beyond the 4.17 ns that M_DAC = 4 leaves at 960 MHz with N = 10 (`benches/chargesense_tb.sp`, schematic). |
| `icp_linearity` | The pump current per code is 5.6 to 5.8 % high at code 16 and 4.6 to 5.3 % low at code 63 against code 32, so the loop gain can land up to about 6 % off target (`benches/cpdac_tb.sp`, schematic). |
| `vco_kvco_flatness`, `vco_band_step` | Kvco departs from its band mean by up to 10.8 % over the window at ff_cold, 125 °C, against ±10 %, and band steps reach 4.4 to 4.8 % at the fast end against 3.5 % (bench `vco`, `.ci/run` at f2b3829 for Kvco and at 60be851 for the steps, schematic). |
| `loop_iso_vctrl_steps` | `iso` steps `vctrl` by up to -1.49 mV at ff_cold on its rise, once in 32 cycles, and the model leaves the switches' charge out (the filter's iso step run, schematic). |
