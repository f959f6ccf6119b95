import shutil
from pathlib import Path

import pytest

from benches import trim_bench, trim_flow, trim_testbench
from model import ideal_loop, modulator, trim_search

CASES = Path(__file__).resolve().parent / "cases"
FULL_SCALE = 0.5


def results_folder(tmp_path, searches="trim_searches.json", reset="trim_reset_in_search.json"):
    for name, source in (("searches", searches), ("reset_in_search", reset)):
        if source is not None:
            shutil.copy(CASES / source, tmp_path / f"{name}.json")
    return tmp_path


def test_results_add_up(tmp_path):
    results = trim_bench.read_results(results_folder(tmp_path))
    assert len(results["messages"]) == 1
    assert results["messages"][0].startswith("searches: exact_01001")
    assert results["unknown"] == ["done", "trim[4]"]
    assert results["searches"] == 32


@pytest.mark.parametrize("searches, reset, says", [
    ("trim_garbled.json", "trim_reset_in_search.json", "garbled"),
    ("trim_searches.json", None, "missing"),
    ("trim_no_cycles.json", "trim_reset_in_search.json", "no cycles"),
])
def test_results_that_cannot_be_read_fail(tmp_path, searches, reset, says):
    with pytest.raises(trim_bench.BenchError, match=says):
        trim_bench.read_results(results_folder(tmp_path, searches, reset))


def test_route_report_counts_each_violation(tmp_path):
    assert trim_flow.route_violations(CASES / "trim_route_drc.rpt") == 2
    clean = tmp_path / "5_route_drc.rpt"
    clean.write_text("")
    assert trim_flow.route_violations(clean) == 0
    with pytest.raises(trim_flow.FlowError, match="missing"):
        trim_flow.route_violations(tmp_path / "absent.rpt")


def test_rule_deck_markers():
    assert trim_flow.drc_violations(CASES / "trim_drc.lyrdb") == 2
    with pytest.raises(trim_flow.FlowError, match="garbled"):
        trim_flow.drc_violations(CASES / "trim_drc_garbled.lyrdb")
    with pytest.raises(trim_flow.FlowError, match="missing"):
        trim_flow.drc_violations(CASES / "absent.lyrdb")


def test_timing_figures():
    text = (CASES / "trim_timing.log").read_text()
    names = ["setup_slack_slow_ns", "hold_slack_fast_ns", "antenna_violations"]
    figures = trim_flow.read_figures(text, names)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.179, abs=1e-3)
    with pytest.raises(trim_flow.FlowError, match="printed no"):
        trim_flow.read_figures(text.replace("hold_slack_fast_ns", "hold_fast"), names)
    with pytest.raises(trim_flow.FlowError, match="twice"):
        trim_flow.read_figures(text + "antenna_violations = 0\n", names)
    with pytest.raises(trim_flow.FlowError, match="not a number"):
        trim_flow.read_figures(text.replace("= 0.17908386391818368", "= nan0"), names)


@pytest.mark.parametrize("code", [0, 9, 15, 16, 31])
def test_exact_offsets_leave_nothing(code):
    case = trim_testbench.Case("x", trim_testbench.exact(code))
    assert case.offset_at(code) == pytest.approx(0.0, abs=1e-12)
    assert case.offset_at(code + 1 if code < 31 else code - 1) != pytest.approx(0.0, abs=1e-6)


def test_case_steps_match_the_trim():
    case = trim_testbench.Case("x", 4.0, step_mv=1.88, carry_lsb=0.7)
    steps = [(case.offset_at(code) - case.offset_at(code + 1)) * FULL_SCALE * 1e3 for code in range(31)]
    assert steps[15] == pytest.approx(0.7 * 1.88)
    assert all(step == pytest.approx(1.88) for k, step in enumerate(steps) if k != 15)


@pytest.mark.parametrize("raw_mv, step_mv, carry_lsb", [(3.275, 1.65, 1.0), (-1.21913, 2.10922, 0.898465),
                                                        (0.282, 1.88, 0.7), (-1.786, 1.88, 1.3)])
def test_cases_and_model_take_the_offset_at_10000(raw_mv, step_mv, carry_lsb):
    case = trim_testbench.Case("x", raw_mv, step_mv, carry_lsb)
    bit_steps = [step_mv * 1e-3 * (1 << bit) for bit in range(4)] + [step_mv * 1e-3 * (15 + carry_lsb)]
    assert case.offset_at(trim_search.START_CODE) * FULL_SCALE == pytest.approx(raw_mv * 1e-3, abs=1e-12)
    for code in range(trim_search.TOP_CODE + 1):
        model = modulator.trimmed_offset(raw_mv * 1e-3, code, bit_steps)
        assert case.offset_at(code) * FULL_SCALE == pytest.approx(model, abs=1e-12), code


def test_code_k_corrects_by_2k_minus_31_half_steps():
    # 10000 already corrects by one half step, so the offset at zero correction is raw + step / 2
    case = trim_testbench.Case("x", 3.275, 1.65)
    for code in range(trim_search.TOP_CODE + 1):
        expected = (3.275 + 1.65 / 2 - (2 * code - 31) * 1.65 / 2) * 1e-3
        assert case.offset_at(code) * FULL_SCALE == pytest.approx(expected, abs=1e-12), code


def test_noise_repeats_with_its_seed():
    first = trim_testbench.Case("x", 1.0, noise_mv=1.0, seed=3)
    bits = first.loop().run(0.0, 2000)
    assert first.loop().run(0.0, 2000) == bits
    assert trim_testbench.Case("x", 1.0, noise_mv=1.0, seed=4).loop().run(0.0, 2000) != bits
    assert trim_testbench.Case("x", 1.0).loop().run(0.0, 2000) == ideal_loop.bits(0.0, 2000)


def test_cases_reach_every_ending():
    """Both ends, a search with no bit kept, and trials whose count sits at exactly half."""
    ends, halves, nothing_kept = set(), 0, 0
    for case in trim_testbench.cases():
        code, counts = trim_search.search(case.offset_at, loop=case.loop())
        ends.add(code)
        halves += sum(ones == trim_search.COUNT_CYCLES // 2 for _, ones in counts[:trim_search.BITS])
        nothing_kept += all(ones <= trim_search.COUNT_CYCLES // 2 for _, ones in counts[:trim_search.BITS])
    assert {0, trim_search.TOP_CODE} <= ends
    assert halves >= 3
    assert nothing_kept >= 3
