"""SNDR of a bitstream: Hann window, coherent tone, band 0.5 Hz to 1 kHz."""

import math

import numpy

SAMPLE_RATE = 256e3
BAND = (0.5, 1e3)
FULL_SCALE = 0.5
TONE = 370.0
# Hann's main lobe holds a coherent tone in its own bin and the two beside it, and DC in bins 0 and 1
LOBE = 1


def tone_bin(points, frequency=TONE, rate=SAMPLE_RATE):
    """The odd bin nearest the frequency, so the record holds a whole, unrepeated number of periods."""
    k = int(round(frequency * points / rate))
    return k if k % 2 else k + 1


def sine(points, level_db, frequency=TONE, rate=SAMPLE_RATE):
    """A coherent sine at level_db below full scale, as a fraction of full scale."""
    k = tone_bin(points, frequency, rate)
    amplitude = 10 ** (level_db / 20)
    return amplitude * numpy.sin(2 * math.pi * k * numpy.arange(points) / points), k


def power_spectrum(samples):
    """One-sided power in each bin, in squared units of the samples, Hann-windowed."""
    samples = numpy.asarray(samples, dtype=float)
    window = numpy.hanning(len(samples) + 1)[:-1]
    spectrum = numpy.fft.rfft(window * samples)
    power = 2 * abs(spectrum) ** 2 / (len(samples) * numpy.sum(window ** 2))
    power[0] /= 2
    return power


def band_bins(points, band=BAND, rate=SAMPLE_RATE):
    resolution = rate / points
    first = max(math.ceil(band[0] / resolution), LOBE + 1)
    last = math.floor(band[1] / resolution)
    if first > last:
        raise ValueError(f"a record of {points} points does not resolve the band {band}")
    return first, last


def analyse(bits, signal_bin, band=BAND, rate=SAMPLE_RATE):
    """Signal, in-band noise and harmonic power of a bitstream, in V^2 referred to the differential input."""
    output = (2 * numpy.asarray(bits, dtype=float) - 1) * FULL_SCALE
    power = power_spectrum(output)
    first, last = band_bins(len(output), band, rate)
    signal = power[signal_bin - LOBE:signal_bin + LOBE + 1].sum()
    inside = numpy.zeros(len(power), dtype=bool)
    inside[first:last + 1] = True
    inside[signal_bin - LOBE:signal_bin + LOBE + 1] = False
    harmonic = numpy.zeros(len(power), dtype=bool)
    for order in range(2, last // signal_bin + 1):
        centre = order * signal_bin
        harmonic[centre - LOBE:centre + LOBE + 1] = True
    harmonic &= inside
    noise = power[inside].sum()
    return {
        "signal_v2": float(signal),
        "noise_v2": float(noise),
        "harmonics_v2": float(power[harmonic].sum()),
        "sndr_db": 10 * math.log10(signal / noise) if noise > 0 else math.inf,
    }


def in_band(samples, band=BAND, rate=SAMPLE_RATE):
    """In-band power of a sequence, windowed and counted exactly as the noise of analyse()."""
    power = power_spectrum(samples)
    first, last = band_bins(len(samples), band, rate)
    return float(power[first:last + 1].sum())
