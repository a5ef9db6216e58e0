SEED = 0x2C5A31
HALF = 1 << 17  # 0.5 in units of 2^-18 ring periods


def wrap(value, width):
    """Two's-complement value of the low `width` bits."""
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def code_value(code, sign):
    """Signed DAC code from the cell word and sign, in LSB of 1/32 ring period."""
    magnitude = 8 * bin(code & 0xF).count("1") + 4 * (code >> 4 & 1) + 2 * (code >> 5 & 1) + (code >> 6 & 1)
    return -magnitude if sign else magnitude


class FracModulator:
    """Second-order five-level modulator with the centred 1-bit LFSR dither."""

    def __init__(self):
        self.lfsr = SEED
        self.error_1 = 0
        self.error_2 = 0

    def outputs(self, fraction, reset):
        """y, excess and the quantizer error of the period in flight, before the edge."""
        fraction = wrap(fraction, 16)
        dither = 0 if reset else (1 if self.lfsr >> 22 & 1 else -1)
        error_1 = 0 if reset else self.error_1
        error_2 = 0 if reset else self.error_2
        u = wrap(fraction * 4 + dither, 19)
        rounded = wrap(u - 2 * error_1 + error_2 + HALF, 22)
        y = wrap(rounded >> 18, 3)
        error_now = wrap(HALF - (rounded & 0x3FFFF), 19)
        excess = wrap((y << 18) - u, 21)
        return y, excess, error_now, error_1

    def clock(self, fraction, reset):
        y, excess, error_now, error_1 = self.outputs(fraction, reset)
        if reset:
            self.lfsr = SEED
        else:
            feedback = (self.lfsr >> 22 ^ self.lfsr >> 17) & 1
            self.lfsr = ((self.lfsr << 1) | feedback) & 0x7FFFFF
        self.error_2 = error_1
        self.error_1 = error_now
        return y, excess


def ratio(n_int, y):
    """Divide ratio, clipped to the divider's 8..31."""
    return min(31, max(8, n_int + y))


class Requantizer:
    """Third-order MASH of the accumulated timing error s, LSB 1/32 ring period."""

    def __init__(self):
        self.s = 0
        self.residue = [0, 0, 0]
        self.carry_2_d = self.carry_3_d = self.carry_3_dd = 0

    def code(self):
        sum_1 = wrap(self.s + self.residue[0], 22)
        carry_1 = sum_1 >> 13
        sum_2 = (sum_1 & 0x1FFF) + self.residue[1]
        carry_2 = sum_2 >> 13 & 1
        sum_3 = (sum_2 & 0x1FFF) + self.residue[2]
        carry_3 = sum_3 >> 13 & 1
        total = wrap(carry_1 + carry_2 - self.carry_2_d + carry_3 - 2 * self.carry_3_d + self.carry_3_dd, 9)
        return wrap(total, 7), (sum_1 & 0x1FFF, sum_2 & 0x1FFF, sum_3 & 0x1FFF), carry_2, carry_3

    def clock(self, excess, reset):
        c, residues, carry_2, carry_3 = self.code()
        if reset:
            self.s = excess
            self.residue = [0, 0, 0]
            self.carry_2_d = self.carry_3_d = self.carry_3_dd = 0
        else:
            self.s = wrap(self.s + excess, 21)
            self.residue = list(residues)
            self.carry_3_dd = self.carry_3_d
            self.carry_2_d, self.carry_3_d = carry_2, carry_3
        return c


class DacEncoder:
    """Segmented encoder: four unary cells of 8 LSB rotated by DWA, binary cells of 4, 2 and 1."""

    def __init__(self):
        self.pointer = 0
        self.code = 0
        self.sign = 0

    def clock(self, c, cancel_en, reset):
        magnitude = (-c if c < 0 else c) & 0x7F
        units = 4 if magnitude > 39 else magnitude >> 3 & 7
        binary = 7 if magnitude > 39 else magnitude & 7
        thermometer = ((1 << units) - 1) & 0xF
        doubled = ((thermometer << 4 | thermometer) << self.pointer) & 0xFF
        rotated = (doubled >> 4 | doubled) & 0xF
        if reset:
            self.code, self.sign, self.pointer = 0, 0, 0
        elif not cancel_en:
            self.code, self.sign = 0, 0
        else:
            self.code = (binary & 1) << 6 | (binary >> 1 & 1) << 5 | (binary >> 2 & 1) << 4 | rotated
            self.sign = 1 if c < 0 else 0
            self.pointer = (self.pointer + units) & 3
        return self.code, self.sign


class CancelPath:
    """The divider-clock logic as one block: each clock() is one rising div edge.

    After edge k the outputs hold p, the ratio of the period that starts at edge k + 1, and the code that the
    DAC drive latches at edge k + 1.
    """

    def __init__(self, n_int, fraction, cancel_en=True):
        self.n_int = n_int
        self.fraction = fraction
        self.cancel_en = cancel_en
        self.modulator = FracModulator()
        self.requantizer = Requantizer()
        self.encoder = DacEncoder()
        self.p = n_int
        self.code = 0
        self.sign = 0

    def clock(self, reset=False):
        y, excess = self.modulator.outputs(self.fraction, reset)[:2]
        c = self.requantizer.code()[0]
        self.modulator.clock(self.fraction, reset)
        self.requantizer.clock(excess, reset)
        self.encoder.clock(c, self.cancel_en, reset)
        self.p = self.n_int if reset else ratio(self.n_int, y)
        self.code, self.sign = self.encoder.code, self.encoder.sign
        return self.p, self.code, self.sign

    def run(self, edges, reset_edges=3):
        """Ratios and signed codes of `edges` edges after `reset_edges` edges in reset."""
        for _ in range(reset_edges):
            self.clock(reset=True)
        ratios, codes = [], []
        for _ in range(edges):
            p, code, sign = self.clock()
            ratios.append(p)
            codes.append(code_value(code, sign))
        return ratios, codes
