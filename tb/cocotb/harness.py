import collections
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.analog import AnalogHalf  # noqa: E402
from model.params import CornerParams  # noqa: E402

REF_PS = 20000
DIV_HIGH_PS = 3000
OUTPUTS = ["bias_en", "en", "pfd_en", "pre", "tap", "div_rst", "win", "clr", "band", "icp", "trim_up", "trim_dn",
           "mdac4"]

# REGISTERS
CTRL, DIVIDE, BAND, TRIM, LOCK, LMS, GAIN, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x50, 0x54, 0x58, 0x5C
ENABLE, STANDBY, GO, CANCEL_EN, LMS_EN, MDAC4, BAND_MANUAL = (1 << bit for bit in range(7))
LOCKED, LOCK_LOST, CAL_FAIL, SEARCH_FAIL, BAD_WRITE = (1 << bit for bit in range(5))


class CaseFailure(AssertionError):
    pass


def params_for_bench():
    """Corner parameters from the file named by LOGIC_PARAMS, or the plan's values."""
    path = os.environ.get("LOGIC_PARAMS")
    return CornerParams.load(path) if path else CornerParams.plan()


def divide_word(ratio):
    """DIVIDE register value for a ratio: integer part and a signed fraction in [-0.5, 0.5)."""
    integer = math.floor(ratio + 0.5)
    fraction = round((ratio - integer) * 65536)
    return integer << 16 | (fraction & 0xFFFF)


class Bench:
    """The logic top in Icarus with the model as its analog half."""

    def __init__(self, dut, params=None, vctrl=None):
        self.dut = dut
        self.params = params or params_for_bench()
        self.analog = AnalogHalf(self.params, vctrl=vctrl)
        self.div_fall_ps = None
        self.edges = 0
        self.references = 0
        self.phases = collections.deque(maxlen=1 << 17)  # ring phase just after each reference edge
        self.log = dut._log
        self.handles = [(name, getattr(dut, name)) for name in OUTPUTS]

    # START

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div", "count", "residue"):
            getattr(dut, name).value = 0
        Clock(dut.ref_clk, REF_PS, unit="ps").start()
        self.clock_start_ps = get_sim_time("ps")
        for _ in range(reset_cycles):
            await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        await RisingEdge(dut.ref_clk)
        cocotb.start_soon(self._analog_process())

    # APB

    async def transfer(self, address, data=None):
        """One APB transfer; returns (read data, slave error)."""
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await RisingEdge(dut.ref_clk)
        dut.penable.value = 1
        for _ in range(16):
            await RisingEdge(dut.ref_clk)
            if int(dut.pready.value):
                break
        else:
            raise CaseFailure(f"APB transfer at 0x{address:02x} got no pready")
        read, error = int(dut.prdata.value), int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return read, error

    async def write(self, address, data, expect_error=False):
        _, error = await self.transfer(address, data)
        if bool(error) != expect_error:
            raise CaseFailure(f"write of 0x{data:x} to 0x{address:02x} answered pslverr {error}")

    async def read(self, address):
        data, error = await self.transfer(address)
        if error:
            raise CaseFailure(f"read of 0x{address:02x} answered pslverr")
        return data

    # ANALOG HALF

    def now(self):
        return get_sim_time("ps") * 1e-12

    def outputs(self):
        return {name: int(handle.value) for name, handle in self.handles}

    async def _analog_process(self):
        """Wakes just after every reference edge, at divider edges and at the end of each divider pulse.

        The logic's reference-domain outputs change only at reference edges, so they are read 1 ps after each one
        and take effect in the model there. The PFD takes the edge itself at its exact time. The divider takes
        p, code, sign and sample as they stand at its edge, before the logic moves them.
        """
        dut, analog = self.dut, self.analog
        while True:
            now_ps = get_sim_time("ps")
            next_read = self.clock_start_ps + ((now_ps - self.clock_start_ps - 1) // REF_PS + 1) * REF_PS + 1
            wake = analog.next_wake()
            wake_ps = math.inf if wake == math.inf else max(now_ps + 1, round(wake * 1e12))
            target = min(next_read, wake_ps, self.div_fall_ps or math.inf)
            await Timer(target - now_ps, unit="ps")

            now_ps = target
            driven = False
            if now_ps == self.div_fall_ps:
                dut.div.value = 0
                self.div_fall_ps = None
            if wake_ps == now_ps:
                latched = dut.p.value, dut.code.value, dut.sign.value, dut.sample.value
                if not all(value.is_resolvable for value in latched):
                    raise CaseFailure(f"p, code, sign or sample unknown at the divider edge at {now_ps / 1e6:.4f} us")
                analog.divider_inputs(*latched)
                edge = analog.advance_to_divider(now_ps * 1e-12 + 0.5e-12)
                if edge is not None:
                    # the residue of the last sample cycle must stand before the edge that takes it
                    dut.residue.value = analog.residue
                    if self.div_fall_ps is not None:
                        raise CaseFailure("two divider edges within one divider pulse")
                    dut.div.value = 1
                    driven = True
                    self.edges += 1
                    self.div_fall_ps = now_ps + DIV_HIGH_PS
            if now_ps == next_read:
                missed = analog.advance((now_ps - 1) * 1e-12)
                analog.reference_edge()
                missed += analog.advance(now_ps * 1e-12)
                if missed:
                    raise CaseFailure(f"the model gave a divider edge at {missed[0] * 1e6:.4f} us that was not driven")
                # The divider's first period after a release takes the ratio that stands then. A divider edge
                # driven in this same step has not reached the logic yet, so its outputs are still those of the
                # edge before and are left for the mark read.
                latched = dut.p.value, dut.code.value, dut.sign.value, dut.sample.value
                if not driven and all(value.is_resolvable for value in latched):
                    analog.divider_inputs(*latched)
                analog.apply(self.outputs())
                self.references += 1
                self.phases.append((analog.loop.t, analog.loop.phase))
                dut.count.value = analog.count
                dut.residue.value = analog.residue

    # OBSERVATION

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, condition, limit_cycles, what):
        """Wait until condition() holds at a reference edge; fail after limit_cycles."""
        for _ in range(limit_cycles):
            await RisingEdge(self.dut.ref_clk)
            if condition():
                return
        raise CaseFailure(f"{what} not within {limit_cycles} reference cycles")

    async def ring_ppm(self, ratio, duration_us=1.0):
        """Mean ring frequency over the next duration_us against ratio times the reference, in ppm.

        The phase is taken from the analog process's own record, so the measurement never moves the model.
        """
        await RisingEdge(self.dut.ref_clk)
        await Timer(2, unit="ps")
        start_time, start_phase = self.phases[-1]
        await Timer(round(duration_us * 1e6) - 2, unit="ps")
        await RisingEdge(self.dut.ref_clk)
        await Timer(2, unit="ps")
        end_time, end_phase = self.phases[-1]
        if end_time - start_time < duration_us * 1e-6 * 0.99:
            raise CaseFailure("the analog process gave no phase record for the frequency measurement")
        frequency = (end_phase - start_phase) / (end_time - start_time)
        return (frequency / (ratio * self.params.f_ref) - 1) * 1e6

    def slip(self, cycles):
        """Move the ring's phase by `cycles` from just after the next reference edge.

        The analog process plans at most one reference period ahead, so a change planned further out is seen in
        time and no divider edge is lost.
        """
        self.analog.slip(cycles, self.now() + REF_PS * 1.05e-12)

    def set_ring(self, scale=None, cap_hz=None):
        """Scale the ring's frequency or cap it, from just after the next reference edge."""
        analog = self.analog
        when = self.now() + REF_PS * 1.05e-12
        if scale is not None:
            analog.schedule(when, lambda: analog.set_scale(scale))
        if cap_hz is not None:
            analog.schedule(when, lambda: analog.set_cap(cap_hz))

    def status(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in ("locked", "lock_lost", "cal_fail", "search_fail")}
