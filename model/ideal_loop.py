"""The ideal second-order loop: both integrators delay, v = sign(s2)."""

A1 = 0.2
A2 = 0.5
B2 = 0.2


def bits(x, cycles, first_bit=0):
    """Ones and zeros of the loop for a constant input x (fraction of full scale), from cleared integrators.

    The comparator sees s2 = 0 exactly on the first cycle; first_bit is what it decides there.
    """
    s1 = s2 = 0.0
    out = []
    for _ in range(cycles):
        bit = first_bit if s2 == 0 else int(s2 > 0)
        v = 1.0 if bit else -1.0
        s1, s2 = s1 + A1 * (x - v), s2 + A2 * s1 - B2 * v
        out.append(bit)
    return out


def density(x, cycles, first_bit=0):
    return sum(bits(x, cycles, first_bit)) / cycles


class Loop:
    """The same loop with its state kept between runs, and an offset added at its input."""

    def __init__(self, offset=0.0, first_bit=0):
        self.offset = offset
        self.first_bit = first_bit
        self.s1 = self.s2 = 0.0

    def run(self, x, cycles):
        out = []
        for _ in range(cycles):
            bit = self.first_bit if self.s2 == 0 else int(self.s2 > 0)
            v = 1.0 if bit else -1.0
            self.s1, self.s2 = self.s1 + A1 * (x + self.offset - v), self.s2 + A2 * self.s1 - B2 * v
            out.append(bit)
        return out
