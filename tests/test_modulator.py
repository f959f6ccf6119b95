import re
import sys
from pathlib import Path

import pytest

from benches import modulator
from benches.bitstream import WaveformError
from model import ideal_loop

PERIOD = modulator.PERIOD
COLUMNS = ["v(bs)", "v(vdd)", "i(vvdd)", "v(refp)", "i(vrefp)", "v(refn)", "i(vrefn)",
           "v(xdut.vg1p)", "v(xdut.vg1n)", "v(xdut.vg2p)", "v(xdut.vg2n)"]


def write_run(path, bits, supply_current=-25e-6, stop=None):
    """A run as the deck writes it: reset cycles, then one bit a cycle, to the deck's own stop time."""
    vdd = 1.2
    stop = stop or (modulator.RESET_CYCLES + len(bits)) * PERIOD + modulator.TAIL
    rows, level = [], 0.0

    def row(time):
        rows.append([time, level, vdd, supply_current, 0.8, -1e-6, 0.3, 1e-6, 0.31, 0.29, 0.30, 0.30])

    row(0.0)
    for cycle, bit in enumerate(bits):
        start = (modulator.RESET_CYCLES + cycle) * PERIOD
        row(start + 20e-9)
        level = vdd * bit
        row(start + 21e-9)
    row(stop)
    text = " ".join(["time"] + COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in values)
                                                         for values in rows) + "\n"
    path.write_text(text)
    return path


def test_any_cycle_count_reads_to_the_end(tmp_path):
    for cycles in (1, 3, 7, 20):
        bits = ideal_loop.bits(0.3, cycles)
        values = modulator.figures(write_run(tmp_path / "waves.txt", bits), 1.2, cycles, 0.3)
        assert values["density"] == pytest.approx(sum(bits) / cycles)
        assert values["density_error"] == pytest.approx(0.0)


def test_power_from_the_supply_and_the_references(tmp_path):
    bits = ideal_loop.bits(0.3, 5)
    values = modulator.figures(write_run(tmp_path / "waves.txt", bits), 1.2, 5, 0.3)
    assert values["power_uw"] == pytest.approx(1.2 * 25 + 0.8 * 1 - 0.3 * 1)


def test_density_error_against_the_ideal_loop(tmp_path):
    bits = ideal_loop.bits(0.3, 20)
    bits[5] ^= 1
    values = modulator.figures(write_run(tmp_path / "waves.txt", bits), 1.2, 20, 0.3)
    assert values["density_error"] == pytest.approx(0.05)
    assert values["vg1_cm_v"] == pytest.approx(0.30)


def test_a_run_that_ends_early_fails(tmp_path):
    bits = ideal_loop.bits(0.3, 10)
    path = write_run(tmp_path / "waves.txt", bits, stop=(modulator.RESET_CYCLES + 9.5) * PERIOD)
    with pytest.raises(WaveformError):
        modulator.figures(path, 1.2, 10, 0.3)


def typical_corner():
    return modulator.blocks.read_corner(Path(__file__).resolve().parent / "cases" / "model_corner_typ.toml")


def run_bench(tmp_path, monkeypatch, outcomes, blocks_fail=False, bits=None, options=()):
    """main() with ngspice replaced: each call writes a run of the ideal loop ("ran") or fails with that log text.

    The model's block simulations are replaced by the typical parameters of tests/cases, or fail if asked.
    """
    bits = bits or ideal_loop.bits(0.3, 3)
    calls = []

    def simulate(folder, header, netlist, vdd, celsius):
        calls.append("blocks")
        if blocks_fail:
            raise modulator.blocks.BlockError("int1_held.sp: Error: no such vector")
        return typical_corner()

    monkeypatch.setattr(modulator.blocks, "simulate", simulate)

    def run(deck, log):
        calls.append(deck.name)
        outcome = outcomes[len(calls) - 1]
        if outcome != "ran":
            log.write_text(outcome)
            raise modulator.ngspice.SimulationError("ngspice failed (exit 1)")
        write_run(deck.parent / "waves.txt", bits)
        return 13000

    monkeypatch.setattr(modulator.ngspice, "run", run)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["modulator.py", "--cycles", str(len(bits)), *options])
    return modulator.main(), calls


STOP = "doAnalyses: TRAN:  Timestep too small; time = 0.0004, timestep = 6.25e-20"


def test_a_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch, capsys):
    status, calls = run_bench(tmp_path, monkeypatch, ["Error: unknown subckt: modulator"])
    assert status == 1
    assert calls == ["modulator.sp"]


def pacer_delay(deck, name):
    return float(re.search(rf"(?m)^vpace_{name} .*?td=(\S+)", deck.read_text(), re.S)[1])


def test_a_stopped_run_is_run_again_with_shifted_breakpoints(tmp_path, monkeypatch, capsys):
    status, calls = run_bench(tmp_path, monkeypatch, [STOP, "ran"])
    assert status == 0
    assert calls == ["modulator.sp", "modulator_rerun.sp", "blocks"]
    assert "reruns = 1" in capsys.readouterr().out
    for name, spacing in (("rise", modulator.RISE_SPACING), ("fall", modulator.FALL_SPACING)):
        shift = pacer_delay(tmp_path / "modulator_rerun.sp", name) - pacer_delay(tmp_path / "modulator.sp", name)
        assert shift == pytest.approx(spacing / 2)


def test_a_run_that_goes_through_is_not_repeated(tmp_path, monkeypatch, capsys):
    status, calls = run_bench(tmp_path, monkeypatch, ["ran"])
    assert status == 0
    assert calls == ["modulator.sp", "blocks"]
    assert "reruns = 0" in capsys.readouterr().out


def test_a_rerun_that_stops_fails(tmp_path, monkeypatch, capsys):
    status, calls = run_bench(tmp_path, monkeypatch, [STOP, STOP])
    assert status == 1
    assert len(calls) == 2
    assert "density" not in capsys.readouterr().out


def test_the_model_runs_after_the_transistors_and_agrees(tmp_path, monkeypatch, capsys):
    status, _ = run_bench(tmp_path, monkeypatch, ["ran"])
    out = capsys.readouterr().out
    assert status == 0
    # three cycles leave the model at most one bit away
    difference = float(re.search(r"(?m)^model_difference = (\S+)$", out)[1])
    assert difference <= 1 / 3 + 1e-9
    assert re.search(r"(?m)^model_density = ", out)


def test_without_the_model_no_block_is_simulated(tmp_path, monkeypatch, capsys):
    status, calls = run_bench(tmp_path, monkeypatch, ["ran"], options=["--no-model"])
    out = capsys.readouterr().out
    assert status == 0
    assert calls == ["modulator.sp"]
    assert re.search(r"(?m)^vg1_cm_v = ", out)
    assert "model" not in out


def test_the_level_is_read_over_the_same_cycle_from_51_cycles_on(tmp_path):
    # vg1 common mode steps by 1 mV a cycle, so each window gives its own cycle
    cycles = 60
    stop = (modulator.RESET_CYCLES + cycles) * PERIOD + modulator.TAIL
    rows = []
    for cycle in range(-modulator.RESET_CYCLES, cycles + 1):
        time = max(0.0, (modulator.RESET_CYCLES + cycle) * PERIOD)
        level = 0.25 + 1e-3 * max(cycle, 0)
        for at in (time, min(time + PERIOD - 1e-9, stop)):
            rows.append([at, 0.0, 1.2, -25e-6, 0.8, -1e-6, 0.3, 1e-6, level, level, 0.3, 0.3])
    text = " ".join(["time"] + COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                         for row in rows) + "\n"
    (tmp_path / "waves.txt").write_text(text)
    for count in (51, 60):
        values = modulator.figures(tmp_path / "waves.txt", 1.2, count, 0.0)
        assert values["vg1_cm_v"] == pytest.approx(0.25 + 1e-3 * modulator.CM_CYCLE, abs=2e-6)


def test_a_failed_block_simulation_fails_the_bench(tmp_path, monkeypatch, capsys):
    status, _ = run_bench(tmp_path, monkeypatch, ["ran"], blocks_fail=True)
    assert status == 1
    assert "model_difference" not in capsys.readouterr().out


def test_the_model_over_400_cycles_agrees_with_the_ideal_loop(tmp_path):
    bits = ideal_loop.bits(0.3, 400)
    (tmp_path / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    corner = typical_corner()
    original = modulator.blocks.simulate
    try:
        modulator.blocks.simulate = lambda *arguments: corner
        values = modulator.model_figures(tmp_path, "header", "netlist", 1.2, 27, 400, 0.3, sum(bits) / 400)
    finally:
        modulator.blocks.simulate = original
    assert values["model_difference"] <= 0.01


def test_bits_that_do_not_match_the_cycles_fail(tmp_path, monkeypatch):
    (tmp_path / "bits.txt").write_text("0110\n")
    monkeypatch.setattr(modulator.blocks, "simulate", lambda *arguments: typical_corner())
    with pytest.raises(modulator.blocks.BlockError):
        modulator.model_figures(tmp_path, "header", "netlist", 1.2, 27, 5, 0.3, 0.6)


# first decision after reset
def test_the_ideal_loop_starts_from_the_forced_zero(tmp_path):
    bits = ideal_loop.bits(0.3, 20)
    values = modulator.figures(write_run(tmp_path / "waves.txt", bits), 1.2, 20, 0.3)
    assert modulator.FIRST_BIT == 0
    assert values["ideal_density"] == pytest.approx(ideal_loop.density(0.3, 20, first_bit=0))


def test_a_first_bit_of_one_fails_the_figures(tmp_path):
    bits = ideal_loop.bits(0.3, 20, first_bit=1)
    assert bits[0] == 1
    with pytest.raises(WaveformError, match="first bit after reset is 1"):
        modulator.figures(write_run(tmp_path / "waves.txt", bits), 1.2, 20, 0.3)


def test_a_first_bit_of_one_fails_the_bench(tmp_path, monkeypatch, capsys):
    status, _ = run_bench(tmp_path, monkeypatch, ["ran"], bits=ideal_loop.bits(0.3, 3, first_bit=1))
    captured = capsys.readouterr()
    assert status == 1
    assert "the first bit after reset is 1, but rst forces the latch to 0" in captured.err
    assert "density" not in captured.out


def test_the_model_starts_from_the_forced_zero(tmp_path, monkeypatch):
    # bits.txt starts with 1 here, which the model must not follow
    (tmp_path / "bits.txt").write_text("1" + "".join(map(str, ideal_loop.bits(0.3, 39)[1:])) + "0\n")
    monkeypatch.setattr(modulator.blocks, "simulate", lambda *arguments: typical_corner())
    first_bits = []
    original = modulator.loop_model.Modulator

    def recorded(*arguments, **options):
        first_bits.append(options.get("first_bit"))
        return original(*arguments, **options)

    monkeypatch.setattr(modulator.loop_model, "Modulator", recorded)
    modulator.model_figures(tmp_path, "header", "netlist", 1.2, 27, 40, 0.3, 0.6)
    assert first_bits == [0]
