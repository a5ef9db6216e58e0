"""The analog half that the logic drives in the logic bench: ring, divider, PFD, pump, DAC, filter and counter."""

import math

from model.loop import VCTRL, Loop
from model.modulators import code_value

COUNT_BITS = 12


class AnalogHalf:
    """Follows the logic's outputs and gives back divider edges, the ring count and the residue sign.

    The caller advances it to the present time before every change of the logic's outputs, so that each change
    takes effect at the time it was made.
    """

    def __init__(self, params, vctrl=None, ring_phase=0.25):
        self.params = params
        self.loop = Loop(params, band=0, icp=32, vctrl=vctrl, ring_on=False, pump_on=False, pfd_on=False,
                         divider_held=True)
        self.loop.phase = ring_phase
        self.loop.threshold = math.inf
        self.outputs = {}
        self.count = 0
        self.scheduled = []

    # LOGIC OUTPUTS

    def apply(self, outputs):
        """Take the logic's outputs (a dict of integers by port name) at the present time."""
        loop = self.loop
        before = self.outputs
        changed = {name for name, value in outputs.items() if before.get(name) != value}
        self.outputs = dict(before, **outputs)
        now = self.outputs

        bias = bool(now.get("bias_en", 0))
        loop.ring_on = bias and bool(now.get("en", 0))
        loop.pump_on = bias
        pfd = bias and bool(now.get("pfd_en", 0))
        if loop.pfd_on and not pfd:
            loop.pfd_state = 0
            loop.pair = None
        loop.pfd_on = pfd
        loop.precharge = bool(now.get("pre", 0))
        loop.tap = int(now.get("tap", 128))
        loop.band = int(now.get("band", 0))
        loop.icp = int(now.get("icp", 32))
        loop.trim_up = int(now.get("trim_up", 32))
        loop.trim_dn = int(now.get("trim_dn", 32))
        loop.m_dac = 4 if now.get("mdac4", 0) else 2

        if "div_rst" in changed:
            if now["div_rst"]:
                loop.hold_divider()
            else:
                loop.release_divider()
        if "clr" in changed and now["clr"]:
            loop.clear_count()
            self.count = 0
        if "win" in changed:
            if now["win"]:
                loop.open_window()
            else:
                self.count = loop.close_window()
        if now.get("clr", 0) and not now.get("win", 0):
            self.count = 0

    def divider_inputs(self, p, code, sign, sample):
        """Ratio, DAC code and sample flag that the divider, the DAC drive and the comparator take at the coming
        edge."""
        self.loop.p = int(p)
        self.loop.code = code_value(int(code), int(sign))
        self.loop.sample = bool(int(sample))

    # TIME

    def advance(self, t):
        """Run to t; returns the divider edge times on the way."""
        edges = []
        while True:
            due = [item for item in self.scheduled if item[0] <= t]
            if not due:
                break
            when, action = min(due, key=lambda item: item[0])
            self.scheduled.remove((when, action))
            edges += self.loop.advance(when)
            action()
        edges += self.loop.advance(t)
        return edges

    def advance_to_divider(self, t):
        """Run to t, stopping after a divider edge if one comes first; returns that edge's time or None."""
        loop = self.loop
        due = [item for item in self.scheduled if item[0] <= t]
        if due:
            t = min(item[0] for item in due)
        edges = loop.advance(t, stop_at_divider=True)
        if not edges:
            self.advance(t)
            return None
        return edges[0]

    def next_wake(self, horizon=2e-6):
        """Time of the next divider edge or scheduled change, whichever comes first, or inf."""
        scheduled = min((item[0] for item in self.scheduled), default=math.inf)
        edge = self.loop.next_divider_time(min(horizon, scheduled - self.loop.t) if scheduled < math.inf else horizon)
        return min(edge, scheduled)

    def reference_edge(self):
        self.loop.reference_edge()

    def schedule(self, t, action):
        self.scheduled.append((t, action))

    # READBACK

    @property
    def residue(self):
        return self.loop.residue

    @property
    def vctrl(self):
        return float(self.loop.x[VCTRL])

    @property
    def frequency(self):
        return self.loop.frequency()[0]

    # DISTURBANCES

    def slip(self, cycles, duration):
        """Move the ring's phase by `cycles` over `duration`, by a frequency offset from now."""
        ring = self.loop.ring
        offset = cycles / duration
        ring.offset_hz += offset
        self.schedule(self.loop.t + duration, lambda: setattr(ring, "offset_hz", ring.offset_hz - offset))

    def set_scale(self, scale):
        self.loop.ring.scale = scale

    def set_cap(self, cap_hz):
        self.loop.ring.cap_hz = cap_hz
