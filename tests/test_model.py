import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from model import blocks, ideal_loop, modulator, spectrum

CASES = Path(__file__).resolve().parent / "cases"
SHORT = 1 << 16


def typical():
    return blocks.read_corner(CASES / "model_corner_typ.toml")


def flat(corner, first_gain, second_gain=1e9):
    """The corner with a gain that does not change over the swing."""
    first = replace(corner.first, gain=[first_gain] * len(corner.first.gain))
    second = replace(corner.second, gain=[second_gain] * len(corner.second.gain))
    return replace(corner, first=first, second=second)


def sndr(corner, effects, points=SHORT, level=-6.0):
    samples, signal_bin = spectrum.sine(points, level)
    bits = modulator.Modulator(corner, effects).run(samples)
    return spectrum.analyse(bits, signal_bin)


# every effect off
@pytest.mark.parametrize("x", [0.3, -0.45, 0.1, 0.0, 0.9])
def test_no_effects_is_the_ideal_loop_bit_for_bit(x):
    loop = modulator.Modulator(effects=modulator.Effects.none())
    assert loop.run(x, 400) == ideal_loop.bits(x, 400)


def test_no_effects_follows_the_ideal_loop_with_its_offset_and_state():
    ideal = ideal_loop.Loop(offset=0.004 / 0.5, first_bit=1)
    loop = modulator.Modulator(effects=modulator.Effects.none(offset=True), offset=0.004, first_bit=1)
    for x, cycles in ((0.0, 100), (0.2, 37), (-0.1, 250)):
        assert loop.run(x, cycles) == ideal.run(x, cycles)


def test_no_effects_with_the_parameters_of_a_corner_is_still_ideal():
    samples, _ = spectrum.sine(4096, -6.0)
    loop = modulator.Modulator(typical(), modulator.Effects.none())
    ideal = ideal_loop.Loop()
    assert loop.run(samples) == [ideal.run(x, 1)[0] for x in samples]


def test_quantization_limited_sqnr_of_the_plan():
    figures = sndr(None, modulator.Effects.none())
    assert 370 < spectrum.tone_bin(SHORT) * spectrum.SAMPLE_RATE / SHORT < 372
    assert figures["sndr_db"] == pytest.approx(84.5, abs=1.0)


# finite gain
def test_a_low_gain_opens_the_noise_zero_by_its_leak():
    """A leaky first integrator turns the noise zero at DC into one at 1 - p, p = (1 + k1/A) / (1 + k2/A).

    The in-band quantization noise then grows by 1 + (5/3) (leak / w_B)^2 over (1 - z^-1)^2.
    """
    corner = typical()
    gain = 4.0
    low = flat(corner, gain)
    curve = modulator.GainCurve(low.first)
    leak = 1 - (1 + curve.k1 / gain) / (1 + curve.k2 / gain)
    edge = 2 * math.pi * spectrum.BAND[1] / spectrum.SAMPLE_RATE
    expected = 10 * math.log10(1 + 5 / 3 * (leak / edge) ** 2)
    ideal = sndr(None, modulator.Effects.none())["sndr_db"]
    lossy = sndr(low, modulator.Effects.none(gain=True))["sndr_db"]
    assert expected > 6
    assert ideal - lossy == pytest.approx(expected, abs=1.5)


def test_the_gain_of_the_typical_corner_costs_little():
    # any change of the loop reshuffles the quantization noise of a short record by a few dB either way
    ideal = sndr(None, modulator.Effects.none())["sndr_db"]
    assert sndr(typical(), modulator.Effects.none(gain=True))["sndr_db"] == pytest.approx(ideal, abs=3)


def test_finite_gain_settles_to_the_charge_balance():
    corner = flat(typical(), 100.0)
    curve = modulator.GainCurve(corner.first)
    new = curve.settle(0.1, 0.05)
    assert new * (1 + curve.k2 / 100) == pytest.approx(0.1 * (1 + curve.k1 / 100) + 0.05, rel=1e-9)


# settling
def test_settling_error_of_a_linear_and_a_slewing_step():
    settling = blocks.Settling(tau=100e-9, slew=1e6, window=1e-6)
    assert modulator.settling_error(0.05, settling) == pytest.approx(0.05 * math.exp(-10))
    # 0.3 V slews for 0.2 us, then 0.1 V decays for 0.8 us
    assert modulator.settling_error(-0.3, settling) == pytest.approx(-0.1 * math.exp(-8))
    assert modulator.settling_error(2.0, settling) == pytest.approx(1.0)


def test_a_slow_integrator_shows_in_the_sndr():
    corner = typical()
    slow = replace(corner, settling=replace(corner.settling, slew=0.03e6, tau=0.3e-6))
    ideal = sndr(None, modulator.Effects.none())["sndr_db"]
    assert sndr(corner, modulator.Effects.none(settling=True))["sndr_db"] == pytest.approx(ideal, abs=0.5)
    assert sndr(slow, modulator.Effects.none(settling=True))["sndr_db"] < ideal - 10


# noise
def test_ktc_noise_has_its_in_band_share():
    corner = typical()
    loop = modulator.Modulator(corner, modulator.Effects.none(ktc=True), seed=3)
    loop.run([0.0] * SHORT)
    expected = modulator.ktc_variance(corner.first.sampling, corner.temperature) / 128
    assert spectrum.in_band(loop.last["ktc"]) == pytest.approx(expected, rel=0.25)


# hand figures: k = 1.380649e-23 J/K, OSR = 256 kHz / (2 x 1 kHz) = 128
def test_ktc_variance_is_4kt_over_c():
    # 4 x 1.380649e-23 x 300 / 1.5e-12
    assert modulator.ktc_variance(1.5e-12, 300.0) == pytest.approx(1.1045e-8, rel=1e-4)


def test_ktc_in_band_is_4kt_over_c_osr():
    # 4 x 1.380649e-23 x 300.15 / (1.5003475e-12 x 128), the typical corner's Cs1
    corner = typical()
    loop = modulator.Modulator(corner, modulator.Effects.none(ktc=True), seed=3)
    loop.run([0.0] * SHORT)
    assert spectrum.in_band(loop.last["ktc"]) == pytest.approx(8.631e-11, rel=0.2)


def test_thermal_noise_bandwidth_is_one_over_four_tau():
    # 1e-16 V^2/Hz over 1 / (4 x 50 ns) = 5 MHz
    integrator = blocks.Integrator(white=1e-16)
    assert modulator.thermal_variance(integrator, blocks.Settling(tau=50e-9)) == pytest.approx(5e-10, rel=1e-9)


def test_thermal_in_band_at_the_typical_corner():
    # 2.8173277e-15 V^2/Hz / (4 x 50.10648 ns x 128)
    corner = typical()
    loop = modulator.Modulator(corner, modulator.Effects.none(thermal=True), seed=4)
    loop.run([0.0] * SHORT)
    assert spectrum.in_band(loop.last["thermal"]) == pytest.approx(1.0982e-10, rel=0.2)


def test_flicker_sequence_follows_its_density():
    generator = numpy.random.default_rng(5)
    sequence = modulator.flicker_sequence(1 << 18, 3e-15, 1e4, generator)
    expected = 3e-15 * 1e4 * math.log(10)
    assert spectrum.in_band(sequence, band=(100, 1000)) == pytest.approx(expected, rel=0.1)


def test_noise_is_repeatable_from_its_seed():
    corner = typical()
    first = modulator.Modulator(corner, seed=7).run(0.1, 2000)
    assert modulator.Modulator(corner, seed=7).run(0.1, 2000) == first
    assert modulator.Modulator(corner, seed=8).run(0.1, 2000) != first


# offset and trim
def test_trim_steps_move_the_offset():
    steps = (0.0016, 0.0033, 0.0066, 0.0132, 0.0264)
    assert modulator.trimmed_offset(0.01, modulator.TRIM_START, steps) == pytest.approx(0.01)
    assert modulator.trimmed_offset(0.01, 0b10011, steps) == pytest.approx(0.01 - 0.0016 - 0.0033)
    assert modulator.trimmed_offset(0.01, 0b01111, steps) == pytest.approx(0.01 + 0.0264 - 0.0247)


def test_offset_moves_the_density():
    loop = modulator.Modulator(effects=modulator.Effects.none(offset=True), offset=0.05)
    assert loop.density(0.0, 4000) == pytest.approx(0.55, abs=0.002)


# window and record
@pytest.mark.parametrize("points", [SHORT, 1 << 19])
def test_window_leakage_lies_far_below_the_noise_floor(points):
    samples, signal_bin = spectrum.sine(points, -6.0)
    power = spectrum.power_spectrum((samples + 0.01) * spectrum.FULL_SCALE)
    first, last = spectrum.band_bins(points)
    outside = numpy.ones(len(power), dtype=bool)
    outside[signal_bin - spectrum.LOBE:signal_bin + spectrum.LOBE + 1] = False
    leakage = power[first:last + 1][outside[first:last + 1]].sum()
    floor = sndr(None, modulator.Effects.none(), points=points)["noise_v2"]
    assert leakage < floor * 1e-6


def test_the_bench_record_resolves_the_band_edge():
    from benches import model_sndr
    resolution = spectrum.SAMPLE_RATE / model_sndr.POINTS
    first, last = spectrum.band_bins(model_sndr.POINTS)
    assert resolution < spectrum.BAND[0]
    assert first * resolution < 2 * spectrum.BAND[0]
    assert last * resolution == pytest.approx(spectrum.BAND[1], abs=resolution)


def test_a_record_too_short_for_the_band_fails():
    with pytest.raises(ValueError):
        spectrum.band_bins(256)
