import math
import re
import tomllib
from pathlib import Path

import pytest

from benches import settling
from benches.bitstream import WaveformError
from benches.settling import settling_time, slowest, start_up

ROOT = Path(__file__).resolve().parent.parent

STEP = 50e-9
WINDOW = 1e-6
REFERENCE = (40e-6, 50e-6)
AFTER = (55e-6, 60e-6)
BRANCHES = {"a": "i(va)", "b": "@n.xdut.xb.nsg13_lv_nmos[ids]"}
GROUNDS = {"vg": ("v(vgp)", "v(vgn)")}


def grid(stop=60e-6):
    return [round(k * STEP, 12) for k in range(round(stop / STEP) + 1)]


def square(time, ripple):
    """Ripple at 1 MHz, so it averages out over one window."""
    return ripple if math.floor(time / WINDOW * 2 + 1e-6) % 2 == 0 else -ripple


def write(path, columns, stop=60e-6):
    times = grid(stop)
    lines = ["time " + " ".join(columns)]
    for time in times:
        lines.append(f"{time:.9e} " + " ".join(f"{wave(time):.9e}" for wave in columns.values()))
    path.write_text("\n".join(lines) + "\n")


def step_at(settle, final, ripple=0.0):
    return lambda time: (final if time >= settle else 0.0) * (1 + square(time, ripple))


def flat(level):
    return lambda time: level


def waves(settle_a, settle_b, vg=0.3, ripple=0.3):
    return {
        "i(va)": step_at(settle_a, 2e-6, ripple),
        "@n.xdut.xb.nsg13_lv_nmos[ids]": step_at(settle_b, 5e-6, ripple),
        "v(vgp)": flat(vg + 0.1),
        "v(vgn)": flat(vg - 0.1),
    }


def run(path):
    return start_up(path, BRANCHES, GROUNDS, REFERENCE, AFTER, WINDOW, STEP)


def test_step_with_ripple(tmp_path):
    # a centred mean of one window reaches 95 % of a step 0.45 window after it
    write(tmp_path / "s.txt", waves(12e-6, 20e-6))
    settling, levels = run(tmp_path / "s.txt")
    assert settling["a"] == pytest.approx(12.45e-6, abs=60e-9)
    assert settling["b"] == pytest.approx(20.45e-6, abs=60e-9)
    assert levels["vg"] == pytest.approx(0.3)


def test_worst_branch_in_either_order(tmp_path):
    write(tmp_path / "s.txt", waves(30e-6, 8e-6))
    settling, _ = run(tmp_path / "s.txt")
    assert slowest(settling) == ("a", pytest.approx(30.45e-6, abs=60e-9))
    write(tmp_path / "s.txt", waves(8e-6, 30e-6))
    settling, _ = run(tmp_path / "s.txt")
    assert slowest(settling) == ("b", pytest.approx(30.45e-6, abs=60e-9))


def test_exponential_settles_after_three_time_constants():
    times = grid()
    tau = 5e-6
    values = [1e-6 * (1 - math.exp(-time / tau)) for time in times]
    seconds = settling_time(times, values, REFERENCE, window=0.2e-6, step=STEP)
    assert seconds == pytest.approx(tau * math.log(20), rel=0.02)


def test_overshoot_counts_until_it_returns():
    times = grid()
    values = [2e-6 * (1.2 if 10e-6 <= time < 25e-6 else 1.0) if time >= 5e-6 else 0.0 for time in times]
    seconds = settling_time(times, values, REFERENCE, window=WINDOW, step=STEP)
    assert seconds == pytest.approx(25.25e-6, abs=60e-9)


def test_levels_come_from_their_windows(tmp_path):
    columns = waves(5e-6, 5e-6)
    columns["v(vgp)"] = lambda time: 0.55 if time < 52e-6 else 0.4
    columns["v(vgn)"] = lambda time: 0.55 if time < 52e-6 else 0.2
    write(tmp_path / "s.txt", columns)
    _, levels = run(tmp_path / "s.txt")
    assert levels["vg_reset"] == pytest.approx(0.55)
    assert levels["vg"] == pytest.approx(0.3)


def test_dead_branch_fails(tmp_path):
    write(tmp_path / "s.txt", waves(10e-6, 100e-6))
    with pytest.raises(WaveformError, match="never biased"):
        run(tmp_path / "s.txt")


def test_branch_still_moving_in_reference_fails(tmp_path):
    columns = waves(10e-6, 10e-6)
    columns["i(va)"] = lambda time: 2e-6 * (1 + time / 100e-6)
    write(tmp_path / "s.txt", columns)
    with pytest.raises(WaveformError, match="moves"):
        run(tmp_path / "s.txt")


def test_short_run_fails(tmp_path):
    write(tmp_path / "s.txt", waves(10e-6, 12e-6), stop=52e-6)
    with pytest.raises(WaveformError, match="stops"):
        run(tmp_path / "s.txt")


def test_missing_column_fails(tmp_path):
    columns = waves(10e-6, 12e-6)
    del columns["@n.xdut.xb.nsg13_lv_nmos[ids]"]
    write(tmp_path / "s.txt", columns)
    with pytest.raises(WaveformError, match="lacks"):
        run(tmp_path / "s.txt")


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        run(tmp_path / "absent.txt")
    write(tmp_path / "s.txt", waves(10e-6, 12e-6))
    lines = (tmp_path / "s.txt").read_text().split("\n")
    lines[300] = lines[300].replace("e-", "x-", 1)
    (tmp_path / "s.txt").write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="not a number"):
        run(tmp_path / "s.txt")
    (tmp_path / "s.txt").write_text("\n".join(lines[:200] + [lines[200][:20]]))
    with pytest.raises(WaveformError):
        run(tmp_path / "s.txt")


# schedule of the startup deck
def deck_periods(name):
    text = (ROOT / "benches" / "startup.sp").read_text()
    match = re.search(rf"(?m)^\.param .*\b{name}=\{{(\d+)\*period(\+15n)?\}}", text)
    assert match, name
    return int(match[1])


def test_the_reference_opens_after_the_row_limit():
    limits = tomllib.loads((ROOT / "signoff" / "modulator.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "startup")
    assert row["unit"] == "us"
    assert settling.REFERENCE[0] >= row["max"] * 1e-6
    assert settling.REFERENCE[1] - settling.REFERENCE[0] >= 4 * settling.PERIOD * (1 - 1e-9)


def test_rst_falls_at_the_end_of_the_reference_and_the_run_ends_with_the_levels():
    release = deck_periods("release")
    assert settling.REFERENCE[1] == pytest.approx(release * settling.PERIOD)
    assert settling.AFTER_RELEASE[0] >= settling.REFERENCE[1] + 10 * settling.PERIOD * (1 - 1e-9)
    assert settling.AFTER_RELEASE[1] == pytest.approx(deck_periods("stop") * settling.PERIOD)


def test_the_latch_pacer_watches_from_the_end_of_the_ramp_to_the_clock():
    text = (ROOT / "benches" / "startup.sp").read_text()
    ramp = re.search(r"(?m)^vvdd vdd_source 0 (?:dc \{vdd\} )?pwl\(0 0 (\d+)u \{vdd\}\)$", text)
    watch = re.search(r"(?m)^xpace_latch xdut\.xcmp\.clke xdut\.xcmp\.op xdut\.xcmp\.on pacer_latch awake=(\d+)u$", text)
    assert ramp and watch
    assert float(watch[1]) >= float(ramp[1])
    assert float(watch[1]) * 1e-6 < 3 * settling.PERIOD
