import re
import subprocess
from pathlib import Path

import pytest

from benches import clock

PACER = Path(clock.__file__).with_name("pacer.spice")

DECK = """* pacer check
.include {pacer}
.option reltol=1e-4 method=gear chgtol=1e-12 trtol=1
vin a 0 pulse(0 1 100n 5n 5n 1u 2u)
rin a b 1k
cin b 0 1p
xclock pacer_clock delay=2u
xedge pacer_edge at=1u
.tran 50n 8u
.control
run
wrdata {output} v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def times(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pacer")
    deck = folder / "pacer.sp"
    deck.write_text(DECK.format(pacer=PACER, output=folder / "steps.txt"))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True)
    rows = (folder / "steps.txt").read_text().split("\n")[1:]
    return [float(row.split()[0]) for row in rows if row.strip()]


def steps(times, start, stop):
    inside = [time for time in times if start <= time <= stop]
    return [b - a for a, b in zip(inside, inside[1:])]


def test_steps_are_short_in_every_window(times):
    half = clock.PERIOD / 2
    windows = [(1e-6 + 1e-9, 1e-6 + clock.WINDOW)]
    windows += [(2e-6 + k * half, 2e-6 + k * half + clock.WINDOW) for k in range(3)]
    for start, stop in windows:
        assert max(steps(times, start, stop)) <= clock.CYCLE / 30, start


def test_steps_grow_between_windows(times):
    assert max(steps(times, 3e-6, 3.9e-6)) > 20e-9


def test_clock_pulse():
    words = re.match(r"pulse\((.*)\)", clock.pulse(3 * clock.PERIOD))[1].split()
    low, high, delay, rise, fall, width, period = words
    assert (low, high) == ("0", "{vdd}")
    assert float(delay) == pytest.approx(3 * clock.PERIOD)
    assert float(rise) == float(fall) == clock.EDGE
    assert float(width) + float(rise) == pytest.approx(clock.PERIOD / 2)
    assert float(period) == pytest.approx(clock.PERIOD)


def test_clock_pulse_stops_after_count():
    words = re.match(r"pulse\((.*)\)", clock.pulse(0.0, count=8))[1].split()
    assert len(words) == 8 and words[-1] == "8"
