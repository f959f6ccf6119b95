"""Reading the modulator's bitstream out of an ngspice wrdata file."""

import bisect
import math


class WaveformError(Exception):
    pass


def read_wrdata(path, columns, scale="time"):
    """The scale (time, or the swept source of a dc run) and the named columns of a wrdata file, as lists.

    wrdata repeats the scale before every vector unless wr_singlescale is set.
    """
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise WaveformError(f"no waveform file: {error}") from None
    names = lines[0].split() if lines and lines[0].strip() else []
    if not names or names[0] != scale or any(name not in names for name in columns):
        raise WaveformError(f"{path}: header {names[:8]} lacks {columns}")
    index = [names.index(name) for name in columns]
    times, values = [], [[] for _ in columns]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}:{number}: {len(row)} columns or a value that is not finite")
        if times and row[0] < times[-1]:
            raise WaveformError(f"{path}:{number}: {scale} runs backwards")
        times.append(row[0])
        for slot, column in zip(values, index):
            slot.append(row[column])
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two {scale} points")
    return times, values


def level_at(times, values, when):
    """The value at a time, interpolated between the two nearest points."""
    if not times[0] <= when <= times[-1]:
        raise WaveformError(f"{when:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    high = min(max(bisect.bisect_right(times, when), 1), len(times) - 1)
    span = times[high] - times[high - 1]
    share = 0.0 if span == 0 else (when - times[high - 1]) / span
    return values[high - 1] + share * (values[high] - values[high - 1])


class Integral:
    """Running trapezoidal area of a sampled waveform, read at any time inside the run."""

    def __init__(self, times, values):
        self.times = times
        self.area = [0.0]
        for k in range(1, len(times)):
            self.area.append(self.area[-1] + (values[k] + values[k - 1]) / 2 * (times[k] - times[k - 1]))
        self.values = values

    def at(self, when):
        value = level_at(self.times, self.values, when)
        low = max(bisect.bisect_right(self.times, when), 1) - 1
        return self.area[low] + (self.values[low] + value) / 2 * (when - self.times[low])

    def mean(self, start, stop):
        return (self.at(stop) - self.at(start)) / (stop - start)


def sample_bits(times, values, first, period, cycles, supply):
    """One bit for each cycle, read at first + k period. A level between 20 % and 80 % of the supply is an error."""
    bits = []
    for cycle in range(cycles):
        when = first + cycle * period
        level = level_at(times, values, when) / supply
        if 0.2 < level < 0.8:
            raise WaveformError(f"the bitstream is at {level:.2f} of the supply at {when:g} s, neither 0 nor 1")
        bits.append(int(level >= 0.8))
    return bits
