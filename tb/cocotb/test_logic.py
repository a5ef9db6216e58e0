import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from harness import (BAD_WRITE, CAL_FAIL, CANCEL_EN, CTRL, DIVIDE, ENABLE, LMS_EN, LOCK_LOST, LOCKED, REF_PS,
                     STANDBY, STATUS, TRIM, Bench, CaseFailure, divide_word, params_for_bench)

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import lms_sweep  # noqa: E402

LOCK_LIMIT = 2500             # reference cycles from enable or a DIVIDE write to lock: search, gain, closure
HOLD_WINDOWS = 1000
CALIBRATION_CYCLES = 80000    # from lock; the step reaches its tracking value after about 50,000


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


async def locked_bench(dut, ratio, params=None, seeds=None):
    """Enable at a ratio and wait for lock."""
    bench = Bench(dut, params)
    await bench.start()
    if ratio != 19.2:
        await bench.write(DIVIDE, divide_word(ratio))
    if seeds:
        await bench.write(TRIM, seeds[0] | seeds[1] << 8)
    bench.analog.loop.nominal_ratio = ratio
    await bench.write(CTRL, ENABLE | CANCEL_EN | LMS_EN)
    await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT, f"lock at N = {ratio}")
    check(not int(dut.search_fail.value), f"search_fail at N = {ratio}")
    return bench


async def check_frequency(bench, ratio, settle_cycles=100):
    await bench.cycles(settle_cycles)
    ppm = await bench.ring_ppm(ratio, 1.0)
    bench.log.info(f"N = {ratio}: ring {ppm:+.1f} ppm, band {int(bench.dut.band.value)}, "
                   f"icp {int(bench.dut.icp.value)}, vctrl {bench.analog.vctrl:.4f} V")
    check(abs(ppm) < 100, f"ring {ppm:+.1f} ppm off at N = {ratio}")


def researching(dut):
    """Loop opened for a new search: divider held, filter on the ladder, ring running."""
    return int(dut.div_rst.value) and int(dut.pre.value) and int(dut.en.value)


async def trims(bench):
    word = await bench.read(TRIM)
    return word & 0x3F, word >> 8 & 0x3F


def params_with(**changes):
    params = params_for_bench()
    for name, value in changes.items():
        setattr(params, name, value)
    return params


# COLD START

@cocotb.test()
async def cold_start_500(dut):
    await check_frequency(await locked_bench(dut, 10.0), 10.0)


@cocotb.test()
async def cold_start_730(dut):
    await check_frequency(await locked_bench(dut, 14.6), 14.6)


@cocotb.test()
async def cold_start_960(dut):
    await check_frequency(await locked_bench(dut, 19.2), 19.2)


# FRACTIONS AT THE ENDS OF THE RANGE

@cocotb.test()
async def fraction_plus_near_10(dut):
    await check_frequency(await locked_bench(dut, 10.49), 10.49)


@cocotb.test()
async def fraction_minus_near_10(dut):
    await check_frequency(await locked_bench(dut, 10.5), 10.5)


@cocotb.test()
async def fraction_plus_near_19(dut):
    await check_frequency(await locked_bench(dut, 18.49), 18.49)


@cocotb.test()
async def fraction_minus_near_19(dut):
    await check_frequency(await locked_bench(dut, 18.5), 18.5)


# FRACTIONAL HOLD

@cocotb.test()
async def fractional_hold(dut):
    bench = await locked_bench(dut, 16.37)
    # lock_lost is sticky, so a look at the end of each window catches any slip within it
    for index in range(HOLD_WINDOWS):
        await Timer(64 * REF_PS, unit="ps")
        if not int(dut.locked.value) or int(dut.lock_lost.value):
            raise CaseFailure(f"lock dropped in window {index} of {HOLD_WINDOWS}")
    status = await bench.read(STATUS)
    check(not status & LOCK_LOST, "lock_lost set after the hold")


# STANDBY

@cocotb.test()
async def standby_and_wake(dut):
    ratio = 14.6
    bench = await locked_bench(dut, ratio)
    await bench.cycles(200)
    await bench.write(CTRL, ENABLE | STANDBY | CANCEL_EN | LMS_EN)
    await bench.wait_for(lambda: not int(dut.en.value), 3000, "the ring stopping after the tap search")
    tap = (await bench.read(STATUS)) >> 16 & 0xFF
    band = int(dut.band.value)
    await bench.cycles(50000)
    check(int(dut.band.value) == band, "band changed in standby")
    check(not int(dut.pre.value) and not int(dut.pfd_en.value), "the strong ladder still on in standby")
    await bench.write(CTRL, ENABLE | CANCEL_EN | LMS_EN)
    woken = bench.now()
    await bench.wait_for(lambda: int(dut.locked.value), 500, "lock after wake")
    bench.log.info(f"tap {tap}, relock declared after {(bench.now() - woken) * 1e6:.2f} us")
    await check_frequency(bench, ratio)
    status = await bench.read(STATUS)
    check(not status & LOCK_LOST, "lock_lost after standby and wake")


# SLIPS

async def slip_case(dut, cycles):
    """A phase jump of `cycles` reference periods, which the divider's edge count must show as a slip.

    The tri-state PFD holds one pending edge, so the loop wins one period back while it slews; the case checks
    that the count was `cycles` edges off before that.
    """
    ratio = 19.2
    bench = await locked_bench(dut, ratio)
    await bench.cycles(100)
    band = int(dut.band.value)

    # counted half a period after the reference edge, where no divider edge is near
    await bench.cycles(1)
    await Timer(REF_PS // 2, unit="ps")
    before = bench.edges - bench.references
    bench.slip(cycles * ratio)
    peak = 0
    for _ in range(50):
        await bench.cycles(1)
        await Timer(REF_PS // 2, unit="ps")
        offset = bench.edges - bench.references - before
        peak = offset if abs(offset) > abs(peak) else peak
        if int(dut.lock_lost.value):
            break
    check(peak == cycles, f"the divider count was at most {peak} edges off, not {cycles}")
    check(int(dut.lock_lost.value), "lock_lost not within 50 reference cycles of the slip")
    check(not int(dut.locked.value), "locked still high after the slip")
    await bench.wait_for(lambda: int(dut.locked.value), 400, "lock after the slip")
    check(int(dut.band.value) == band and not researching(dut), "a single slip started a re-search")
    await check_frequency(bench, ratio)


@cocotb.test()
async def slip_ahead(dut):
    await slip_case(dut, 2)


@cocotb.test()
async def slip_behind(dut):
    await slip_case(dut, -2)


# RING HELD OFF FREQUENCY

@cocotb.test()
async def ring_held_off(dut):
    """From lock, no band reaches the target any more: the ring stays 1 % slow with vctrl at the window's edge.

    The first slip may be followed by one more lock declaration, because the difference restarts after it; the
    second slip the same way must force a re-search, so lock is never declared twice.
    """
    ratio = 19.2
    bench = await locked_bench(dut, ratio)
    await bench.cycles(100)
    bench.set_ring(cap_hz=0.99 * ratio * bench.params.f_ref)
    await bench.wait_for(lambda: not int(dut.locked.value), 400, "loss of lock with the ring 1 % slow")
    declared, previous = 0, 0
    for _ in range(2000):
        await bench.cycles(1)
        if researching(dut):
            break
        locked = int(dut.locked.value)
        declared += locked and not previous
        previous = locked
    else:
        raise CaseFailure("no re-search within 2000 cycles of the first slip")
    bench.log.info(f"lock declared {declared} times between the first slip and the re-search, "
                   f"vctrl {bench.analog.vctrl:.3f} V")
    check(declared <= 1, f"lock declared {declared} times with the ring 1 % slow")
    check(bench.analog.vctrl > bench.params.vdd / 2 + 0.2, "vctrl did not reach the window's edge")


# DAC GAIN ERRORS

async def settled_case(dut, gain, cycles=CALIBRATION_CYCLES):
    """Trims at every reference cycle from lock at N = 19.2, judged on their mean over the second half."""
    bench = await locked_bench(dut, 19.2, params_with(dac_gain_up=gain, dac_gain_dn=gain))
    trace = np.empty((cycles, 2))
    for index in range(cycles):
        await RisingEdge(dut.ref_clk)
        trace[index] = int(dut.trim_up.value), int(dut.trim_dn.value)
    check(int(dut.locked.value) and not int(dut.lock_lost.value), f"lock lost while calibrating at gain {gain}")
    exact = lms_sweep.exact_code(gain)
    misses = []
    for column, polarity in enumerate(("up", "dn")):
        figures = lms_sweep.settle_figures(trace[:, column], exact, gain=gain)
        bench.log.info(f"gain {gain}, trim_{polarity}: mean {figures['mean']:.2f} against {exact:.2f}, spread "
                       f"{figures['spread']:.2f}, standard error {figures['standard_error']:.2f}, time constant "
                       f"{figures['tau']:.0f} cycles ({cycles / figures['tau']:.1f} in the run), gain error "
                       f"{figures['gain_error_pct']:+.2f} %")
        if not figures["within"]:
            misses.append(f"trim_{polarity} mean {figures['mean']:.2f} against {exact:.2f} "
                          f"(standard error {figures['standard_error']:.2f})")
    check(not misses, f"gain {gain}: " + ", ".join(misses))


@cocotb.test()
async def dac_gain_low(dut):
    await settled_case(dut, 0.85)


@cocotb.test()
async def dac_gain_right(dut):
    await settled_case(dut, 1.0)


@cocotb.test()
async def dac_gain_high(dut):
    await settled_case(dut, 1.15)


# Convergence from far seeds and calibration after an integer ratio are judged on direction only.
NEAR = 6
MOVED = 3


@cocotb.test()
async def opposite_trim_errors(dut):
    bench = await locked_bench(dut, 19.2, seeds=(20, 44))
    await bench.cycles(12000)
    up, down = await trims(bench)
    bench.log.info(f"seeds 20 and 44: trims {up} and {down}")
    check(abs(up - 32) <= NEAR and abs(down - 32) <= NEAR, f"trims {up} and {down} did not converge to 32")


@cocotb.test()
async def integer_then_fraction(dut):
    """Trims hold at N = 15.0 and calibrate at 15.3."""
    bench = await locked_bench(dut, 15.0, params_with(dac_gain_up=0.85, dac_gain_dn=0.85))
    await bench.cycles(3000)
    held = await trims(bench)
    check(held == (32, 32), f"trims {held} moved at a zero fraction")
    await bench.write(DIVIDE, divide_word(15.3))
    bench.analog.loop.nominal_ratio = 15.3
    await bench.wait_for(lambda: researching(dut), 20, "re-search after the DIVIDE write")
    await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT, "lock at N = 15.3")
    await bench.cycles(16000)
    moved = await trims(bench)
    bench.log.info(f"trims {held} at N = 15, {moved} at N = 15.3")
    check(all(after >= 32 + MOVED for after in moved), f"trims {moved} did not calibrate up at N = 15.3")


@cocotb.test()
async def gain_beyond_reach(dut):
    """DAC 20 % weak, which needs code 63.25, beyond the trim's end, with the trims seeded near it.

    cal_fail needs 1024 updates at the end and a polarity gets one update in about 64 cycles, so the case needs
    some 70,000 cycles at the least.
    """
    bench = await locked_bench(dut, 19.2, params_with(dac_gain_up=0.8, dac_gain_dn=0.8), seeds=(60, 60))
    for _ in range(110):
        await bench.cycles(1000)
        check(int(dut.locked.value), "lock lost while the trim sits at its end")
        if int(dut.cal_fail.value):
            break
    else:
        up, down = await trims(bench)
        raise CaseFailure(f"cal_fail not set within 110000 cycles, trims {up} and {down}")
    await bench.cycles(500)
    status = await bench.read(STATUS)
    check(status & CAL_FAIL and status & LOCKED and not status & LOCK_LOST, f"status 0x{status:x} after cal_fail")
    up, down = await trims(bench)
    bench.log.info(f"gain 0.8: cal_fail with trims {up} and {down}, gain error "
                   f"{(0.8 * (1 + 0.008 * (up - 32)) - 1) * 100:+.2f} and {(0.8 * (1 + 0.008 * (down - 32)) - 1) * 100:+.2f} %")
    check(up == 63 or down == 63, f"trims {up} and {down}, neither at its end")


# OVERSPEED

@cocotb.test()
async def overspeed(dut):
    bench = await locked_bench(dut, 19.2)
    await bench.cycles(100)
    bench.set_ring(scale=1.4)
    await bench.wait_for(lambda: researching(dut), 120, "re-search with the ring above the top band's reach")


# REGISTERS

@cocotb.test()
async def refused_writes(dut):
    bench = Bench(dut)
    await bench.start()
    original = await bench.read(DIVIDE)
    for ratio_word in (9 << 16, 20 << 16, 19 << 16 | 0x4000, 10 << 16 | 0x8000, 1 << 21):
        await bench.write(DIVIDE, ratio_word, expect_error=True)
        check(await bench.read(DIVIDE) == original, f"DIVIDE changed by a refused write of 0x{ratio_word:x}")
    status = await bench.read(STATUS)
    check(status & BAD_WRITE, "bad_write not set by a refused DIVIDE write")
    await bench.write(STATUS, BAD_WRITE)
    check(not (await bench.read(STATUS)) & BAD_WRITE, "bad_write not cleared by writing one")
    await bench.write(CTRL, 1 << 7, expect_error=True)
    check((await bench.read(CTRL)) & 0x7F == CANCEL_EN | LMS_EN, "CTRL changed by a write to a reserved bit")
    check((await bench.read(STATUS)) & BAD_WRITE, "bad_write not set by a reserved bit")
    data, error = await bench.transfer(0x60)
    check(error and data == 0, f"unmapped read gave 0x{data:x} with pslverr {error}")
    await bench.write(0x60, 1, expect_error=True)
    await bench.write(DIVIDE, divide_word(10.0))
    check(await bench.read(DIVIDE) == 10 << 16, "DIVIDE did not take 10.0")
    await bench.write(DIVIDE, divide_word(19.2))
    check(await bench.read(DIVIDE) == original, "DIVIDE did not take 19.2")
