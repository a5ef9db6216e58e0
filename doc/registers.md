# Register map

The synthesizer is programmed through a 32-bit APB slave clocked by the 50 MHz reference. `pready` is tied high, so every transfer completes in its access phase. Addresses are byte addresses and words are aligned.

A write is refused with PSLVERR and leaves the register unchanged when it sets a bit outside the fields below, or when it sets a DIVIDE ratio outside 10.0 to 19.2. Either refusal also sets STATUS.bad_write. An unmapped or misaligned address reads zero and answers PSLVERR, for reads and writes alike, and does not touch bad_write.

## Registers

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
| 0x08 | BAND | 5:0 | band for band_manual (write); band in use (read) | RW | 0 |
| 0x0C | TRIM | 5:0 | trim_up seed (write); trim_up in use (read) | RW | 32 |
| | | 13:8 | trim_dn seed (write); trim_dn in use (read) | RW | 32 |
| 0x10 + 4k | ICPk, k = 0..15 | 5:0, 13:8, 21:16, 29:24 | pump code of bands 4k, 4k+1, 4k+2, 4k+3 | RW | 32 each |
| 0x50 | LOCK | 7:0 | lock window, reference cycles | RW | 64 |
| | | 19:8 | overspeed limit, ring cycles in 32 reference cycles | RW | 800 |
| 0x54 | LMS | 3:0 | integrator step 2^shift, values above 6 act as 6 | RW | 4 |
| 0x58 | GAIN | 15:0 | gain target G | RW | 288 |
| 0x5C | STATUS | 0 | locked | R | 0 |
| | | 1 | lock_lost, sticky | R, W1C | 0 |
| | | 2 | cal_fail | R | 0 |
| | | 3 | search_fail | R | 0 |
| | | 4 | bad_write, sticky | R, W1C | 0 |
| | | 11:8 | sequencer state | R | 0 |
| | | 23:16 | stored standby tap | R | 128 |

The DIVIDE ratio N = integer + fraction/65536 must lie in 10.0 to 19 + 13107/65536, which is 655360 to 1258291 in units of 2^-16. The integer field must lie in 10 to 19 as well, so 9 + 0.5 and 20 - 0.5 are refused while 11 - 0.5 is taken.

An overspeed limit of 800 corresponds to 1.25 GHz. It must sit above the fastest ring frequency reached in acquisition at the highest ratio and below the speed at which the divider drops cycles.

## Operation

Setting CTRL.enable starts the bias, precharges the filter, searches the band, measures the ring's gain and closes the loop. With band_manual set the search is skipped and BAND's value is used, but the gain is still measured. A DIVIDE write or `go` while the logic runs starts again from precharge.

Standby is entered from the closed loop. The logic first opens the loop and searches the tap whose ladder voltage gives the locked frequency, then stops the ring, the pump and the divider and holds the filter at that tap. Band, pump codes and trims are kept. Clearing standby restarts the ring and closes the loop again without a search, unless DIVIDE or `go` was written in standby, in which case a full search follows.

Lock is declared when the running difference of reference and divider edge counts stays within ±1 for LOCK.window cycles. A difference of 2 or more is a slip, which clears `locked` and sets `lock_lost` if lock was declared. A second slip in the same direction within 1024 reference cycles starts a new search, as does a ring count above LOCK.overspeed in closed loop.

## Sequencer states

| STATUS[11:8] | State | Outputs |
|---|---|---|
| 0 | off | everything stopped, divider held |
| 1 | power-up | bias_en high for 16 reference cycles |
| 2 | precharge | ring running, `pre` high at tap 128 for 16 cycles |
| 3 | band search | loop open, tap 128 |
| 4 | gain measurement | loop open, taps 0 and 255 |
| 5 | close | tap 128 again for 12 cycles, then the loop closes |
| 6 | closed | loop closed, not yet locked |
| 7 | locked | loop closed and locked |
| 8 | standby tap search | loop open, divider held |
| 9 | standby | ring, pump and divider stopped, `pre` high at the stored tap |
| 10 | wake | ring running for 4 cycles, then the loop closes |

## Gain measurement rule

After the band search the ring is counted for Nc = 64 reference cycles at tap 0 and again at tap 255. With delta the second count less the first, the code written into the band's ICP field is

    icp = clamp(floor((G * N16 + delta * 32768) / (delta * 65536)), 1, 63)

in integers, where N16 is the DIVIDE ratio in units of 2^-16. This is G·N/delta rounded half up. A delta of zero or less gives 63. With the plan's loop gain (50 µA at code 32 into 300 MHz/V at N = 19.2) the count difference is 172.8, so G = 288 gives code 32.

## Timing of a search

The figures below are reference cycles of 20 ns. They come from the RTL in Icarus (`make rtl-test`, `tb_sequencer`, first search at N = 19.2 on the testbench's behavioural ring), and the per-step figures from a trace of the same run.

| Step | Cycles |
|---|---|
| Power-up, from the CTRL write | 19 |
| Precharge | 17 |
| Band search, bits 5 to 2 (16-cycle counts), each | 21 |
| Band search, bits 1 and 0 (32-cycle counts), each | 37 |
| Band search in all | 159 |
| Gain measurement (two 64-cycle counts) | 153 |
| Return to tap 128 and loop closure | 13 |
| Lock declared after closure, on a loop that locks at once | 68 |
| Standby tap search (eight 128-cycle counts) | 1136 |

A re-search from a DIVIDE write or `go` therefore closes the loop 342 cycles (6.8 µs) after it starts. The loop then has 3.2 µs of the 10 µs allowed for the frequency step to settle within 100 ppm.
