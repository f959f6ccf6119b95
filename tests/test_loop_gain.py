import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop_gain  # noqa: E402

SCRIPT = ROOT / "benches" / "loop_gain.py"
GATE = 1e-12
FREQUENCIES = numpy.logspace(3, 9, 121)


def two_pole(gain, first, second):
    """Gain and series impedances of a loop whose amplifier has one pole and drives a gate through a resistor."""
    resistance = 1 / (2 * math.pi * second * GATE)

    def parts(frequency):
        s = 2j * math.pi * frequency
        amplifier = gain / (1 + s / (2 * math.pi * first))
        return amplifier, 1 / (s * GATE), resistance

    return parts


def exact(parts, frequency):
    amplifier, inner, outer = parts(frequency)
    return amplifier * inner / (inner + outer)


def exact_crossover(parts):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(exact(parts, middle)) > 1 else (low, middle)
    return low


def exact_margin(parts):
    return 180 + math.degrees(numpy.angle(exact(parts, exact_crossover(parts))))


def responses(parts, frequency, kind):
    """Return-side voltage and probe current for a unit series voltage (v) or a unit shunt current (i)."""
    amplifier, inner, outer = parts(frequency)
    if kind == "v":
        forward = -1 / (1 + amplifier + outer / inner)
        return forward + 1, forward / inner
    node = 1 / (1 / inner + (1 + amplifier) / outer)
    return node, node / inner


def write_case(folder, loops, error=2e-6, drift=5e-5):
    """The loop and operating-point files that the deck writes, for {(loop, phase): parts}."""
    for phase in loop_gain.PHASES:
        rows = []
        for loop in loop_gain.LOOPS:
            for kind in loop_gain.KINDS:
                node, probe = f"{loop}_{kind}_node", f"{loop}_{kind}_probe"
                rows.append(f" frequency {node} {node} {probe} {probe}")
                for frequency in FREQUENCIES:
                    voltage, current = responses(loops[(loop, phase)], frequency, kind)
                    values = (frequency, voltage.real, voltage.imag, current.real, current.imag)
                    rows.append(" " + " ".join(f"{value:.10e}" for value in values))
        (folder / loop_gain.LOOP_FILE.format(phase=phase)).write_text("\n".join(rows) + "\n")
        table = ["", "hold 0 0.291 0.291 -4.8E-05", "hold 1 0.5483 0.5483 -6.4E-05"]
        table += [f"watch 0 0.196128 {0.196128 + error:.6g} {drift:.3g}", "watch 1 0.806156 0.806156 0"]
        (folder / loop_gain.OP_FILE.format(phase=phase)).write_text("\n".join(table) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


def uniform(parts):
    return {(loop, phase): parts for loop in loop_gain.LOOPS for phase in loop_gain.PHASES}


def test_double_injection_recovers_the_loop_gain():
    parts = two_pole(30, 0.1e6, 3e6)
    for frequency in (0.3e6, 2e6, 9e6):
        node, _ = responses(parts, frequency, "v")
        voltage = -node / (node - 1)
        node, through = responses(parts, frequency, "i")
        current = (1 - through) / through
        wanted = exact(parts, frequency)
        assert abs(loop_gain.loop_gain(voltage, current) - wanted) < 1e-9 * abs(wanted)
        assert abs(voltage - wanted) > 0.01 * abs(wanted)
        assert abs(current - wanted) > 0.01 * abs(wanted)


def test_two_pole_loop(tmp_path):
    parts = two_pole(30, 0.1e6, 3e6)
    write_case(tmp_path, uniform(parts))
    code, figures, error = run(tmp_path)
    assert code == 0, error
    expected = exact_margin(parts)
    assert 40 < expected < 70
    for loop in loop_gain.LOOPS:
        assert figures[f"pm_{loop}_deg"] == pytest.approx(expected, abs=0.1)
    assert figures["fc_int1_p1_mhz"] == pytest.approx(exact_crossover(parts) / 1e6, rel=0.01)
    assert figures["op_error_p1_uv"] == pytest.approx(2, abs=0.01)


def test_gain_doubled_moves_the_margin(tmp_path):
    write_case(tmp_path, uniform(two_pole(60, 0.1e6, 3e6)))
    _, figures, _ = run(tmp_path)
    assert figures["pm_int1_deg"] == pytest.approx(exact_margin(two_pole(60, 0.1e6, 3e6)), abs=0.1)
    assert abs(figures["pm_int1_deg"] - exact_margin(two_pole(30, 0.1e6, 3e6))) > 5


@pytest.mark.parametrize("worse", loop_gain.PHASES)
def test_lower_phase_is_taken(tmp_path, worse):
    good, bad = two_pole(30, 0.1e6, 6e6), two_pole(30, 0.1e6, 2e6)
    loops = {(loop, phase): bad if phase == worse else good for loop in loop_gain.LOOPS for phase in loop_gain.PHASES}
    write_case(tmp_path, loops)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    other = "1" if worse == "2" else "2"
    assert figures[f"pm_cmfb2_p{other}_deg"] > figures[f"pm_cmfb2_p{worse}_deg"] + 5
    assert figures["pm_cmfb2_deg"] == figures[f"pm_cmfb2_p{worse}_deg"]
    assert figures["pm_cmfb2_deg"] == pytest.approx(exact_margin(bad), abs=0.1)


def test_no_crossing_fails(tmp_path):
    write_case(tmp_path, uniform(two_pole(0.5, 0.1e6, 30e6)))
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "no unity-gain crossing" in error


@pytest.mark.parametrize("name", [loop_gain.LOOP_FILE, loop_gain.OP_FILE])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path, uniform(two_pole(30, 0.1e6, 3e6)))
    (tmp_path / name.format(phase="2")).unlink()
    code, figures, _ = run(tmp_path)
    assert code != 0 and not figures


def garble(text):
    lines = text.split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    return "\n".join(lines)


def truncate(text):
    lines = text.split("\n")
    return "\n".join(lines[: len(lines) // 2 + 50])


@pytest.mark.parametrize("phase, edit, message", [
    ("1", garble, "not a number"),
    ("2", truncate, "no current injection for boost_p1"),
    ("1", lambda text: text * 2, "a second block"),
    ("1", lambda text: text.replace("cmfb1_i_probe", "cmfb1_q_probe"), ""),
])
def test_damaged_data_fails(tmp_path, phase, edit, message):
    write_case(tmp_path, uniform(two_pole(30, 0.1e6, 3e6)))
    path = tmp_path / loop_gain.LOOP_FILE.format(phase=phase)
    path.write_text(edit(path.read_text()))
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_operating_point_departure_fails(tmp_path):
    write_case(tmp_path, uniform(two_pole(30, 0.1e6, 3e6)), error=5e-3)
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "departs from the transient" in error


def test_unsettled_transient_fails(tmp_path):
    write_case(tmp_path, uniform(two_pole(30, 0.1e6, 3e6)), drift=4e-3)
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "still moves" in error


# the stb deck's pacers
def test_the_latch_pacer_watches_from_the_end_of_the_ramp_to_the_clock():
    text = (ROOT / "benches" / "stb.sp").read_text()
    ramp = re.search(r"(?m)^vvdd vdd_source 0 (?:dc \{vdd\} )?pwl\(0 0 (\d+)u \{vdd\}\)$", text)
    watch = re.search(r"(?m)^xpace_latch xdut\.xcmp\.clke xdut\.xcmp\.op xdut\.xcmp\.on pacer_latch awake=(\d+)u$", text)
    assert ramp and watch
    assert float(watch[1]) >= float(ramp[1])
    assert float(watch[1]) * 1e-6 < 3 * (1 / 256e3)
