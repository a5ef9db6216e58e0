import math

from model.loop import VCTRL, Loop
from model.modulators import code_value

COUNT_BITS = 12


class AnalogHalf:
    """Follows the logic's outputs and gives back divider edges, the ring count and the residue sign.

    The caller advances it to the present time before every change of the logic's outputs, so that each change
    takes effect at the time it was made.
    """

    def __init__(self, params, vctrl=None, ring_phase=0.25, mark_read=3e-9):
        self.params = params
        self.mark_read = mark_read  # the testbench's divider pulse width, so that the mark read shares its end
        self.loop = Loop(params, band=0, icp=32, vctrl=vctrl, ring_on=False, pump_on=False, pfd_on=False,
                         divider_held=True, marks_given=True)
        self.loop.phase = ring_phase
        self.loop.threshold = math.inf
        self.outputs = {}
        self.count = 0
        self.scheduled = []
        self.wake = None        # next_wake's answer while nothing has moved since

    # LOGIC OUTPUTS

    def apply(self, outputs):
        """Take the logic's outputs (a dict of integers by port name) at the present time."""
        loop = self.loop
        self.wake = None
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
        loop.hold = bias and not now.get("pre", 0) and not now.get("pfd_en", 0)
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
        # COUNTER
        # The window closes before a clear that comes with it, so an aborted window leaves nothing behind; the
        # counter holds zero while clr is high and counts from the moment both clr is low and win is high.
        window, clear = bool(now.get("win", 0)), bool(now.get("clr", 0))
        if "win" in changed and not window:
            self.count = loop.close_window()
        if clear:
            loop.clear_count()
            loop.window_start = None
            self.count = 0
        if window and not clear and loop.window_start is None:
            loop.open_window()

    def divider_inputs(self, p, code, sign, sample):
        """Ratio, DAC code and sample flag that the divider, the DAC drive and the comparator take at the coming
        edge."""
        self.wake = None
        self.loop.p = int(p)
        self.loop.code = code_value(int(code), int(sign))
        self.loop.sample = bool(int(sample))

    # TIME

    def advance(self, t):
        """Run to t; returns the divider edge times on the way."""
        self.wake = None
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
        self.wake = None
        due = [item for item in self.scheduled if item[0] <= t]
        if due:
            t = min(item[0] for item in due)
        edges = loop.advance(t, stop_at_divider=True)
        if not edges:
            self.advance(t)
            return None
        return edges[0]

    def next_wake(self, horizon=2e-6):
        """Time of the next divider edge, scheduled change or mark read, whichever comes first, or inf.

        After a divider edge the coming comparison's mark is read at the end of the testbench's divider pulse,
        or (M+1.5) ring periods on where the ring is too fast for that, half a period before iso takes it.
        """
        if self.wake is None:
            loop = self.loop
            scheduled = min((item[0] for item in self.scheduled), default=math.inf)
            if loop.sample is None and loop.iso_due < math.inf and not loop.divider_held:
                frequency = loop.frequency()[0]
                due = loop.iso_due - 0.5 - loop.phase
                read = loop.t + due / frequency if frequency > 0 and due > 0 else loop.t
                # the pulse's end is counted in whole picoseconds from the edge, as the testbench counts it
                shared = (round(loop.divider_edges[-1] * 1e12) + round(self.mark_read * 1e12)) * 1e-12
                self.wake = min(shared if loop.t <= shared < read else read, scheduled)
            else:
                reach = min(horizon, scheduled - loop.t) if scheduled < math.inf else horizon
                self.wake = min(loop.next_divider_time(reach), scheduled)
        return self.wake

    def reference_edge(self):
        self.wake = None
        self.loop.reference_edge()

    def schedule(self, t, action):
        self.wake = None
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

    def slip(self, cycles, start, steps=4, spacing=3.5e-9):
        """Move the ring's phase by `cycles`, in `steps` jumps `spacing` apart from start.

        Each jump is kept below one divide ratio, so the divider never owes two edges at once.
        """
        loop = self.loop

        def jump():
            # A jump past the point where iso takes the coming mark leaves no time to read it, so that
            # comparison is taken as unmarked.
            if loop.sample is None and loop.phase + cycles / steps >= loop.iso_due:
                loop.sample = False
            loop.phase += cycles / steps

        for index in range(steps):
            self.schedule(max(start, loop.t) + index * spacing, jump)

    def set_scale(self, scale):
        self.wake = None
        self.loop.ring.scale = scale

    def set_cap(self, cap_hz):
        self.wake = None
        self.loop.ring.cap_hz = cap_hz
