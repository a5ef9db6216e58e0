from model.modulators import CancelPath, code_value, wrap

LFSR_SEED = 0xACE1
END_LIMIT = 1024
TRACK_SHIFT = 1
MEDIAN_START = 2048


class LmsTrim:
    """Bit-exact copy of rtl/lms_trim.sv: each clock() is one rising div edge.

    The inputs of clock() are those that stand before the edge. After it, sample, trim_up, trim_dn and cal_fail
    are the outputs as the RTL holds them.
    """

    def __init__(self, seed_up=32, seed_dn=32):
        self.seed_up, self.seed_dn = seed_up, seed_dn
        self.s = self.last_error = 0
        self.lfsr = LFSR_SEED
        self.phase = 0
        self.position = LFSR_SEED & 31
        self.sample = 0
        self.chosen = self.charged = self.decided = (0, 0, 0)  # valid, sink, weight
        self.median_up, self.median_dn = MEDIAN_START, -MEDIAN_START
        self.integrator_up = seed_up << 6 | 32
        self.integrator_dn = seed_dn << 6 | 32
        self.end_count_up = self.end_count_dn = 0
        self.gear_count_up = self.gear_count_dn = 0
        self.gear_up = self.gear_dn = 0
        self.cal_fail = 0

    @property
    def trim_up(self):
        return self.integrator_up >> 6

    @property
    def trim_dn(self):
        return self.integrator_dn >> 6

    @property
    def chosen_valid(self):
        return self.chosen[0]

    def split(self):
        """s + e[n-1] in units of 2^-12 VCO periods, as the RTL takes bits 19 to 6 of the sum."""
        return wrap((self.s + self.last_error) >> 6, 14)

    def _shift(self, step_shift, gear):
        acquire = min(step_shift, 6)
        track = min(acquire, TRACK_SHIFT)
        return acquire - gear if acquire > track + gear else track

    def clock(self, excess, c, residue, run=True, fraction_zero=False, step_shift=4, seed_load=False,
              seed_up=None, seed_dn=None, reset=False):
        seed_up = self.seed_up if seed_up is None else seed_up
        seed_dn = self.seed_dn if seed_dn is None else seed_dn
        s = self.s
        sink = int(s >= 0)
        split = self.split()
        median = self.median_up if sink else self.median_dn
        weight = int(split > median)
        useful = split != median
        pick = int(run and not fraction_zero and self.phase == self.position)
        valid, decided_sink, decided_weight = self.decided
        increase = residue == decided_weight

        # INTEGRATORS
        if reset or seed_load:
            self.integrator_up = seed_up << 6 | 32
            self.integrator_dn = seed_dn << 6 | 32
            self.end_count_up = self.end_count_dn = 0
            self.gear_count_up = self.gear_count_dn = 0
            self.gear_up = self.gear_dn = 0
            if reset:
                self.cal_fail = 0
        elif valid and run:
            at_end_up, at_end_dn = _at_end(self.integrator_up), _at_end(self.integrator_dn)
            limit = self.end_count_up == END_LIMIT or self.end_count_dn == END_LIMIT
            if decided_sink:
                step = 1 << self._shift(step_shift, self.gear_up)
                self.integrator_up = _update(self.integrator_up, increase, step)
                if self.gear_count_up == 0xFF and self.gear_up != 7:
                    self.gear_up += 1
                self.gear_count_up = (self.gear_count_up + 1) & 0xFF
            else:
                step = 1 << self._shift(step_shift, self.gear_dn)
                self.integrator_dn = _update(self.integrator_dn, increase, step)
                if self.gear_count_dn == 0xFF and self.gear_dn != 7:
                    self.gear_dn += 1
                self.gear_count_dn = (self.gear_count_dn + 1) & 0xFF
            self.end_count_up = _tally(self.end_count_up, at_end_up)
            self.end_count_dn = _tally(self.end_count_dn, at_end_dn)
            if limit:
                self.cal_fail = 1

        # SAMPLE CHOICE
        if reset:
            self.s = self.last_error = excess
            self.lfsr = LFSR_SEED
            self.phase = 0
            self.position = LFSR_SEED & 31
            self.sample = 0
            self.chosen = self.charged = self.decided = (0, 0, 0)
            self.median_up, self.median_dn = MEDIAN_START, -MEDIAN_START
            return
        self.s = wrap(s + excess, 21)
        self.last_error = wrap(self.last_error + s + excess, 21)
        if run and not fraction_zero:
            if sink:
                self.median_up = wrap(self.median_up + (split > self.median_up) - (split < self.median_up), 14)
            else:
                self.median_dn = wrap(self.median_dn + (split > self.median_dn) - (split < self.median_dn), 14)
        drawn = self.lfsr & 31
        drawn = drawn - 16 if drawn >= 30 else drawn
        feedback = (self.lfsr >> 15 ^ self.lfsr >> 14 ^ self.lfsr >> 12 ^ self.lfsr >> 3) & 1
        self.lfsr = (self.lfsr << 1 | feedback) & 0xFFFF
        if self.phase == 31:
            self.position = drawn
        self.phase = (self.phase + 1) & 31
        self.sample = pick
        self.decided = self.charged
        self.charged = self.chosen
        self.chosen = (int(pick and useful), sink, weight)


def _update(value, up, amount):
    if up:
        return 0xFFF if value > 0xFFF - amount else value + amount
    return 0 if value < amount else value - amount


def _at_end(value):
    return value >> 6 in (0, 63)


def _tally(value, at_limit):
    if at_limit:
        return value if value == END_LIMIT else value + 1
    return value if value == 0 else value - 1


class DividerLogic:
    """The divider-clock logic of the loop without its reset synchronizer: cancel path and LMS on one edge.

    clock(residue) is one rising div edge with the residue that stands before it; after it, p, code, sign and
    sample are what the divider, the DAC drive and the comparator take at the next edge.
    """

    def __init__(self, n_int, fraction, m_dac4=False, step_shift=4, seed_up=32, seed_dn=32, run=True,
                 cancel_en=True):
        self.path = CancelPath(n_int, fraction, cancel_en)
        self.trim = LmsTrim(seed_up, seed_dn)
        self.step_shift = step_shift
        self.run = run and cancel_en
        self.fraction_zero = wrap(fraction, 16) == 0

    def clock(self, residue=0, reset=False):
        path = self.path
        excess = path.modulator.outputs(path.fraction, reset)[1]
        c = path.requantizer.code()[0]
        self.trim.clock(excess, c, residue, run=self.run, fraction_zero=self.fraction_zero,
                        step_shift=self.step_shift, reset=reset)
        path.clock(reset)
        return path.p, code_value(path.code, path.sign), self.trim.sample
