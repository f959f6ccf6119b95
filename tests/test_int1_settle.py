import re
import subprocess
import tomllib
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "int1_settle.sp"
BAND = DECK.parent / "settle_band.spice"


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


def test_the_held_phase_2_is_paced_past_the_row_limit():
    text = DECK.read_text()
    first, count = clock_pulse()
    assert periods(parameters()["held"]) == first + count - 0.5
    pacer = re.search(r"(?m)^xpace_settle pacer_edge at=\{held\} window=([\d.]+)u cycle=([\d.]+)n$", text)
    assert pacer
    limits = tomllib.loads((DECK.parent.parent / "signoff" / "modulator.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "int1_settle")
    assert row["unit"] == "ns"
    assert float(pacer[1]) * 1e3 >= 2 * row["max"]
    # a sine pacer holds the step near a fortieth of its cycle
    assert float(pacer[2]) / 40 <= 2
    assert re.search(r"(?m)^tran 2n \$&stop 0 50n$", text)


# the deck's own measurement on an rc step
RC_DECK = """* rc step through the settling measurement of int1_settle
vvdd vdd 0 1.2
vclk clk 0 pwl(0 1.2 0.9u 1.2 0.905u 0)
vp2 p2 0 pwl(0 0 {edge_start} 0 {edge_end} 1.2)
vdrive drive 0 pwl(0 {start} 1u {start} 1.000001u {end})
rdrive drive s1p 1k
cload s1p 0 {capacitance}
vneg s1n 0 0

.control
set num_threads=1
let stop = {stop}
tran 1n $&stop 0 1n
let s1 = v(s1p) - v(s1n)
.include {band}
.endc
.end
"""


def settle(tmp_path, tau, start, end, stop=21e-6):
    """Figures that the shared measurement prints for s1 stepping from start to end at 1 us with time constant tau.

    p2 crosses half supply at exactly 1 us, so the settling time counts from the step itself.
    """
    deck = tmp_path / "rc_step.sp"
    deck.write_text(RC_DECK.format(edge_start=1e-6 - 2.5e-9, edge_end=1e-6 + 2.5e-9, start=start, end=end,
                                   capacitance=tau / 1e3, stop=stop, band=BAND))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    figures = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)$", done.stdout))
    errors = re.findall(r"(?mi)^(?:error\b.*|.*failed.*)$", output)
    return {name: float(value) for name, value in figures.items()}, errors


# 0.05 % of the step is left after tau ln(2000), 7.601 time constants
@pytest.mark.parametrize("tau, start, end, settle_ns", [(100e-9, 0.27, 0.12, 760.09), (250e-9, -0.1, 0.2, 1900.23)])
def test_rc_step_settles_in_tau_ln_2000(tmp_path, tau, start, end, settle_ns):
    figures, errors = settle(tmp_path, tau, start, end)
    assert errors == []
    assert figures["settle_ns"] == pytest.approx(settle_ns, rel=0.005)
    assert figures["step_v"] == pytest.approx(end - start, rel=1e-4)
    assert figures["start_s1_v"] == pytest.approx(start, rel=1e-4)


def test_rc_step_too_slow_for_the_hold_fails(tmp_path):
    _, errors = settle(tmp_path, 3e-6, 0.27, 0.12)
    assert "Error: int1 still drifts at the end of the held phase 2" in errors
