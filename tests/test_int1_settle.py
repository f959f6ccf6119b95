import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "int1_settle.sp"


def parameters():
    line = re.search(r"(?m)^\.param (.*)$", DECK.read_text())[1]
    return dict(word.split("=", 1) for word in line.split())


def periods(expression):
    match = re.fullmatch(r"\{([\d.]+)\*period\}", expression)
    assert match, expression
    return float(match[1])


def clock_pulse():
    words = re.search(r"(?m)^vclk clk_source 0 pulse\((.*)\)$", DECK.read_text())[1].split()
    return periods(words[2]), int(words[7])


def test_clock_ends_low_where_the_run_holds_phase_2():
    first, count = clock_pulse()
    held = first + count - 0.5
    stop = re.search(r"let stop = ([\d.]+)\*period \+ hold", DECK.read_text())
    assert stop and float(stop[1]) == pytest.approx(held)


def test_reset_falls_in_phase_2_and_the_decision_flips_in_phase_1_of_the_last_cycle():
    first, count = clock_pulse()
    release = periods(parameters()["release"])
    flip = periods(parameters()["flip"])
    assert 0.5 < release % 1 < 1
    assert 0 < flip % 1 < 0.5
    assert int(flip) == first + count - 1


def test_every_edge_is_paced():
    text = DECK.read_text()
    assert re.search(r"(?m)^xpace_clock pacer_clock delay=\{3\*period\}$", text)
    assert clock_pulse()[0] == 3
    for name in ("release", "flip"):
        assert re.search(rf"(?m)^x\w+ pacer_edge at=\{{{name}\}}$", text), name
