import tomllib
from pathlib import Path

import pytest

from model import ideal_loop, trim_search

FULL_SCALE = 0.5
CASES = Path(__file__).resolve().parent / "cases"


def trim(raw, step, carry=1.0):
    """Offset against code, as a fraction of full scale: each code subtracts one step, and the
    01111 to 10000 carry subtracts carry steps."""
    def offset_at(code):
        steps = code + (carry - 1.0) * (code >= trim_search.START_CODE)
        middle = 15.5 + (carry - 1.0) / 2
        return (raw - (steps - middle) * step) / FULL_SCALE
    return offset_at


def residual(raw, step, carry=1.0):
    offset_at = trim(raw, step, carry)
    code, counts = trim_search.search(offset_at)
    return code, offset_at(code) * FULL_SCALE, counts


def test_loop_keeps_the_old_bitstream():
    assert ideal_loop.Loop().run(0.3, 400) == ideal_loop.bits(0.3, 400)
    assert ideal_loop.Loop(offset=-0.12).run(0.0, 400) == ideal_loop.bits(-0.12, 400)


def test_loop_state_carries_over():
    loop = ideal_loop.Loop()
    assert loop.run(0.3, 150) + loop.run(0.3, 250) == ideal_loop.bits(0.3, 400)


def test_search_counts_six_times():
    code, error, counts = residual(4.1e-3, 1.65e-3)
    assert len(counts) == 6
    assert [trial for trial, _ in counts[:5]][0] == trim_search.START_CODE
    assert abs(error) < 1.65e-3 / 2 + 0.5e-3


def test_top_of_the_range():
    step = 1.5e-3
    code, error, _ = residual(23.0e-3, step)
    assert code == trim_search.TOP_CODE
    assert abs(error) < step / 2


def test_bottom_of_the_range():
    step = 1.5e-3
    code, error, counts = residual(-23.0e-3, step)
    assert code == 0
    assert abs(error) < step / 2
    assert counts[-1][0] == 0


def test_beyond_the_range_stops_at_the_end():
    step = 1.5e-3
    assert residual(30e-3, step)[0] == trim_search.TOP_CODE
    assert residual(-30e-3, step)[0] == 0


def test_code_boundary():
    step = 1.65e-3
    # code 9 leaves exactly zero, so its count sits at 2048 and the trial of its last bit fails
    raw = (9 - 15.5) * step
    code, error, counts = residual(raw, step)
    assert code == 9
    assert abs(error) < 1e-9
    assert counts[-1][0] == 9


def test_halfway_between_codes():
    step = 1.65e-3
    raw = (9.5 - 15.5) * step
    code, error, _ = residual(raw, step)
    assert code in (9, 10)
    assert abs(error) < step / 2 + 0.3e-3


@pytest.mark.parametrize("step, carry", [(1.5e-3, 1.0), (1.88e-3, 0.7), (1.88e-3, 1.3), (2.2e-3, 0.85)])
def test_residual_across_the_range(step, carry):
    span = 15.5 * step
    worst = 0.0
    for k in range(61):
        raw = -span + 2 * span * k / 60
        worst = max(worst, abs(residual(raw, step, carry)[1]))
    assert worst < 3e-3
    assert worst < max(1.0, abs(carry - 1) + 0.5) * step + 0.5e-3


def test_fullscale_pins_find_the_same_code():
    """The bench's offsets with the pins at the common mode and at plus and minus full scale, short high."""
    case = tomllib.loads((CASES / "offset_fullscale.toml").read_text())
    found = set()
    for name in ("before_trim_mv", "before_trim_fullscale_plus_mv", "before_trim_fullscale_minus_mv"):
        step, carry = case["step_mv"] * 1e-3, case["carry_lsb"]
        raw = case[name] * 1e-3 + (0.5 + (carry - 1.0) / 2) * step
        assert trim(raw, step, carry)(trim_search.START_CODE) * FULL_SCALE == pytest.approx(case[name] * 1e-3)
        found.add(residual(raw, step, carry)[0])
    assert len(found) == 1


def test_search_runs_a_given_loop():
    offset_at = trim(4.1e-3, 1.65e-3)
    assert trim_search.search(offset_at, loop=ideal_loop.Loop()) == trim_search.search(offset_at)
    loop = ideal_loop.Loop(first_bit=1)
    assert trim_search.search(offset_at, loop=loop) == trim_search.search(offset_at, first_bit=1)
    assert loop.s1 != 0.0
