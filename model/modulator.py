"""The second-order loop of model/ideal_loop.py with the effects of its blocks.

States are in units of full scale (0.5 V differential), as in the ideal loop. With every effect off the
loop computes exactly the ideal loop's arithmetic, so it gives the same bits.
"""

import math
from dataclasses import dataclass, fields

import numpy

from model import blocks
from model.ideal_loop import A1, A2, B2

FULL_SCALE = 0.5
PERIOD = 1 / 256e3
TRIM_BITS = 5
TRIM_START = 1 << (TRIM_BITS - 1)


@dataclass
class Effects:
    gain: bool = True
    settling: bool = True
    ktc: bool = True
    thermal: bool = True
    flicker: bool = True
    offset: bool = True

    @classmethod
    def none(cls, **on):
        effects = cls(**{item.name: False for item in fields(cls)})
        for name, value in on.items():
            setattr(effects, name, value)
        return effects


# effects
class GainCurve:
    """1 / A of an OTA against its differential output, a quartic fitted to the DC sweep, held at the ends."""

    def __init__(self, integrator):
        self.low, self.high = min(integrator.swing), max(integrator.swing)
        self.coefficients = list(numpy.polyfit(integrator.swing, 1 / numpy.asarray(integrator.gain), 4))
        k1 = (integrator.integrating + integrator.parasitic) / integrator.integrating
        self.k1 = k1
        self.k2 = k1 + integrator.sampling / integrator.integrating

    def inverse_gain(self, state):
        volts = min(max(state * FULL_SCALE, self.low), self.high)
        inverse = 0.0
        for coefficient in self.coefficients:
            inverse = inverse * volts + coefficient
        return inverse

    def settle(self, state, change):
        """New state with finite gain.

        Charge on the virtual ground gives s' (1 + k2 / A(s')) = s (1 + k1 / A(s)) + change,
        with k1 = (C_int + C_p) / C_int and k2 = (C_int + C_p + C_s) / C_int.
        """
        target = state * (1 + self.k1 * self.inverse_gain(state)) + change
        new = target
        for _ in range(3):
            new = target / (1 + self.k2 * self.inverse_gain(new))
        return new


def settling_error(step, settling):
    """Part of a phase-2 step (V) still missing when phase 2 ends: slewing, then one time constant.

    A step larger than slew * tau slews for |step| / slew - tau, and the rest decays as exp(-t / tau).
    """
    tau, slew, window = settling.tau, settling.slew, settling.window
    if abs(step) <= slew * tau:
        return step * math.exp(-window / tau)
    slewing = abs(step) / slew - tau
    if slewing >= window:
        return math.copysign(abs(step) - slew * window, step)
    return math.copysign(slew * tau * math.exp(-(window - slewing) / tau), step)


def ktc_variance(sampling, kelvin):
    """Input-referred variance of one sample, both phases and both sides: 4 kT / C_s (V^2)."""
    return 4 * blocks.BOLTZMANN * kelvin / sampling


def thermal_variance(integrator, settling):
    """OTA white noise sampled at the end of phase 2, S_w over the noise bandwidth 1 / (4 tau) (V^2)."""
    return integrator.white / (4 * settling.tau)


def flicker_sequence(points, white, corner, generator, rate=1 / PERIOD):
    """A sequence whose one-sided density is S_w f_c / f (V^2/Hz), shaped from white Gaussian noise."""
    if white <= 0 or corner <= 0:
        return numpy.zeros(points)
    spectrum = numpy.fft.rfft(generator.standard_normal(points))
    frequency = numpy.fft.rfftfreq(points, 1 / rate)
    shape = numpy.zeros(len(frequency))
    shape[1:] = numpy.sqrt(white * corner / frequency[1:] * rate / 2)
    return numpy.fft.irfft(spectrum * shape, points)


def trimmed_offset(offset, code, steps):
    """Input-referred offset at a trim code, from the offset at 10000 and the five bit steps (V).

    A higher code subtracts more positive offset.
    """
    return offset - sum(((code >> bit & 1) - (TRIM_START >> bit & 1)) * step for bit, step in enumerate(steps))


class Modulator:
    """The loop with its state kept between runs, like ideal_loop.Loop, and the effects of one corner."""

    def __init__(self, corner=None, effects=None, seed=1, offset=0.0, code=TRIM_START, steps=(0.0,) * TRIM_BITS,
                 first_bit=0):
        self.corner = corner
        self.effects = effects if effects is not None else Effects()
        if corner is None and any(getattr(self.effects, item.name) for item in fields(Effects)
                                  if item.name != "offset"):
            raise ValueError("the block effects need the block parameters of a corner")
        self.generator = numpy.random.default_rng(seed)
        self.offset = trimmed_offset(offset, code, steps) if self.effects.offset else 0.0
        self.first_bit = first_bit
        self.s1 = self.s2 = 0.0
        self.tail = 0.0
        self.last = {}

    def noise(self, points):
        """Input-referred noise of each integrator, in state units, for the next points cycles."""
        first = numpy.zeros(points)
        second = numpy.zeros(points)
        corner, effects = self.corner, self.effects
        parts = {}
        if effects.ktc:
            parts["ktc"] = self.generator.standard_normal(points) * math.sqrt(
                ktc_variance(corner.first.sampling, corner.temperature))
        if effects.thermal:
            parts["thermal"] = self.generator.standard_normal(points) * math.sqrt(
                thermal_variance(corner.first, corner.settling))
            second += self.generator.standard_normal(points) * math.sqrt(
                thermal_variance(corner.second, corner.settling))
        if effects.flicker:
            parts["flicker"] = flicker_sequence(points, corner.first.white, corner.first.corner, self.generator)
            second += flicker_sequence(points, corner.second.white, corner.second.corner, self.generator)
        for sequence in parts.values():
            first += sequence
        self.last = parts
        return first / FULL_SCALE, second / FULL_SCALE

    def run(self, inputs, cycles=None):
        """Bits for a sequence of inputs (fraction of full scale), or for a constant input over cycles."""
        if cycles is not None:
            inputs = [inputs] * cycles
        inputs = [float(x) for x in inputs]
        points = len(inputs)
        effects, corner = self.effects, self.corner
        noisy = effects.ktc or effects.thermal or effects.flicker
        first_noise, second_noise = self.noise(points) if noisy else (None, None)
        offset = self.offset / FULL_SCALE
        second_share = 0.0
        if noisy:
            second_share = corner.second.sampling / corner.second.integrating

        gains = (GainCurve(corner.first), GainCurve(corner.second)) if effects.gain else ()
        # the first integrator's charge follows its own capacitors, C_s / C_int against a1
        charge_ratio = corner.first.sampling / corner.first.integrating / A1 if effects.gain else 1.0
        settling = corner.settling if effects.settling else None

        # the doublet's share of a step that is still due when phase 2 ends, and its decay until int2 samples
        decay = hold_decay = tail_share = 0.0
        if settling is not None and settling.doublet_tau > 0:
            decay = math.exp(-PERIOD / settling.doublet_tau)
            hold_decay = math.exp(-(PERIOD - settling.window) / settling.doublet_tau)
            tail_share = settling.doublet * math.exp(-settling.window / settling.doublet_tau)

        s1, s2, tail = self.s1, self.s2, self.tail
        first_bit = self.first_bit
        out = []
        for n in range(points):
            bit = first_bit if s2 == 0 else int(s2 > 0)
            v = 1.0 if bit else -1.0
            x = inputs[n] + offset if offset else inputs[n]
            if noisy:
                x = x + first_noise[n]

            # int2 samples int1 at the end of phase 1, less the doublet tail still due
            seen = s1 - tail * hold_decay if tail else s1
            new1 = s1 + A1 * (x - v)
            new2 = s2 + A2 * seen - B2 * v
            if noisy:
                new2 = new2 + second_share * second_noise[n]
            if gains:
                new1 = gains[0].settle(s1, (new1 - s1) * charge_ratio)
                new2 = gains[1].settle(s2, new2 - s2)

            if settling is not None:
                step = (new1 - s1) * FULL_SCALE
                new1 -= settling_error(step, settling) / FULL_SCALE
                tail = tail * decay + tail_share * step / FULL_SCALE

            s1, s2 = new1, new2
            out.append(bit)
        self.s1, self.s2, self.tail = s1, s2, tail
        return out

    def density(self, x, cycles):
        return sum(self.run(x, cycles)) / cycles
