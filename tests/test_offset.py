import os
import tomllib
from pathlib import Path

import pytest

from benches import offset
from benches.bitstream import WaveformError
from model import trim_search

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = offset.OUTPUTS + offset.GROUNDS


def case(name):
    return tomllib.loads((CASES / "offset_cases.toml").read_text())[name]


def code_table(parameters):
    """Offset at each code in volts: one step a code, and the carry to 10000 scaled by carry_lsb."""
    step = parameters["step_mv"] * 1e-3
    table = {}
    for code in range(trim_search.TOP_CODE + 1):
        steps = code - offset.START_CODE
        if code < offset.START_CODE:
            steps -= parameters["carry_lsb"] - 1.0
        table[code] = parameters["offset_mv"] * 1e-3 - steps * step
    return table


def waveforms(parameters, jump=0.004):
    """int1's differential output at each sample and the virtual grounds for each held code."""
    table = code_table(parameters)
    clocked = {"start": parameters["offset_mv"] * 1e-3,
               "fullscale_plus": parameters["fullscale_plus_mv"] * 1e-3,
               "fullscale_minus": parameters["fullscale_minus_mv"] * 1e-3}
    step = parameters["dac_step_v"]
    outputs = [0.01]
    for name, code, _, decision in offset.CYCLES:
        error = clocked.get(name, table[code]) / offset.FULL_SCALE * step
        move = error - step if decision else error + step
        # a code change also moves the virtual ground, which the output follows
        outputs.append(outputs[-1] + move + (jump if name == "change" else 0.0))
    grounds = [(table[code] - table[offset.START_CODE]) / parameters["held_scale"] - 0.0021
               for code in offset.HELD_CODES]
    return outputs, grounds


def write(path, outputs, grounds, swap=False):
    """A wrdata file in which each value holds from its sample time or reading window on."""
    samples = offset.sample_times()
    windows = offset.held_windows()
    times = sorted(set(samples + [start for start, _ in windows] + [stop for _, stop in windows]))
    sign = -1 if swap else 1
    lines = [" ".join(["time"] + COLUMNS)]
    for time in [0.0] + times:
        output = outputs[max([k for k, when in enumerate(samples) if when <= time], default=0)]
        ground = grounds[max([k for k, (start, _) in enumerate(windows) if start <= time], default=0)]
        values = [0.55 + sign * output / 2, 0.55 - sign * output / 2, 0.3 + ground / 2, 0.3 - ground / 2]
        lines.append(f"{time:.12e} " + " ".join(f"{value:.9f}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(tmp_path, name, temp=27.0, **options):
    parameters = case(name)
    path = write(tmp_path / "offset_waves.txt", *waveforms(parameters), **options)
    return parameters, offset.figures(*offset.read(path), temp)


def test_known_offset_reads_back(tmp_path):
    parameters, values = figures_of(tmp_path, "known")
    assert values["before_trim_mv"] == pytest.approx(parameters["offset_mv"], rel=0.01)
    assert values["before_trim_fullscale_plus_mv"] == pytest.approx(parameters["fullscale_plus_mv"], rel=0.01)
    assert values["before_trim_fullscale_minus_mv"] == pytest.approx(parameters["fullscale_minus_mv"], rel=0.01)
    assert values["dac_step_v"] == pytest.approx(parameters["dac_step_v"], rel=1e-6)
    assert values["held_scale"] == pytest.approx(parameters["held_scale"], rel=1e-6)
    assert values["carry_lsb"] == pytest.approx(parameters["carry_lsb"], rel=0.01)
    assert values["code_00000_mv"] - values["code_11111_mv"] == pytest.approx(
        (30 + parameters["carry_lsb"]) * parameters["step_mv"], rel=0.01)
    assert abs(values["after_trim_mv"]) <= parameters["step_mv"] / 2


def test_negative_offset_keeps_its_sign(tmp_path):
    parameters, values = figures_of(tmp_path, "negative")
    assert values["before_trim_mv"] == pytest.approx(parameters["offset_mv"], rel=0.01)
    assert values["after_trim_code"] < offset.START_CODE
    assert abs(values["after_trim_mv"]) <= parameters["step_mv"] * 0.7


def test_offset_beyond_the_range_is_left(tmp_path):
    parameters, values = figures_of(tmp_path, "bottom")
    assert values["after_trim_code"] == 0
    assert values["after_trim_mv"] == pytest.approx(values["code_00000_mv"])


def test_swapped_outputs_are_caught(tmp_path):
    with pytest.raises(WaveformError, match="reversed sign"):
        figures_of(tmp_path, "known", swap=True)


def test_garbled_calibration_fails(tmp_path):
    with pytest.raises(WaveformError, match="held readings scale by 0.6"):
        figures_of(tmp_path, "garbled_calibration")


def test_step_far_from_plan_fails(tmp_path):
    with pytest.raises(WaveformError, match="bit 0 steps"):
        figures_of(tmp_path, "tiny_steps")


def test_step_bound_follows_temperature(tmp_path):
    figures_of(tmp_path, "hot_steps", temp=70.0)
    with pytest.raises(WaveformError, match="at 0 C"):
        figures_of(tmp_path, "hot_steps", temp=0.0)


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError):
        offset.read(CASES / "offset_garbled.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        offset.read(tmp_path / "offset_waves.txt")


def test_short_run_fails(tmp_path):
    outputs, grounds = waveforms(case("known"))
    path = write(tmp_path / "offset_waves.txt", outputs, grounds)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(WaveformError):
        offset.read(path)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 2.9e-06'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr("sys.argv", ["offset.py"])
    assert offset.main() == 1
    assert "_mv =" not in capsys.readouterr().out
