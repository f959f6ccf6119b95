import argparse
import math
import sys
from pathlib import Path

import pytest

from benches import model_sndr
from model import blocks

CASES = Path(__file__).resolve().parent / "cases"


def run_bench(tmp_path, monkeypatch, simulate, points=1 << 14):
    monkeypatch.setattr(model_sndr.blocks, "simulate", simulate)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["model_sndr.py", "--points", str(points), "--levels=-20:0:10"])
    return model_sndr.main()


def test_the_bench_prints_sndr_and_the_budget(tmp_path, monkeypatch, capsys):
    status = run_bench(tmp_path, monkeypatch, lambda *arguments, **options: blocks.read_corner(
        CASES / "model_corner_typ.toml"))
    out = capsys.readouterr().out
    assert status == 0
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    for name in ("sndr_db", "ktc_v2", "thermal_estimate_v2", "flicker_estimate_v2", "quantization_v2",
                 "distortion_v2"):
        assert math.isfinite(float(figures[name])), name
    assert "estimates from ngspice .noise" in out
    assert (tmp_path / "sndr_spectrum.txt").exists()
    assert (tmp_path / "sndr_figures.txt").read_text().startswith("note:")
    levels = (tmp_path / "sndr_levels.txt").read_text().splitlines()
    assert levels[0] == "level_dbfs sndr_db" and len(levels) == 4


def test_a_failed_block_simulation_fails_the_bench(tmp_path, monkeypatch, capsys):
    def simulate(*arguments, **options):
        raise blocks.BlockError("int1_held.sp: Error: no such vector")

    assert run_bench(tmp_path, monkeypatch, simulate) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_the_sweep_record_keeps_a_failed_corner(tmp_path, monkeypatch):
    from model import sndr_record

    good = tmp_path / "typ"
    levels = good / "spec" / "model_sndr" / "typ"
    levels.mkdir(parents=True)
    (levels / "sndr_levels.txt").write_text("level_dbfs sndr_db\n-10 70\n-5 75\n-2.5 76\n0 60\n")
    (levels / "sndr_figures.txt").write_text("note: estimate\nsndr_db = 74.5\n")
    (tmp_path / "fast_hot.log").write_text("model_sndr: int1_held.sp: Error: no such vector\n")
    record = tmp_path / "sndr_sweep.rst"
    monkeypatch.setattr(sys, "argv", ["sndr_record.py", "--command", "make sndr_sweep", "--output", str(record),
                                      f"typ={good}", f"fast_hot={tmp_path / 'fast_hot'}"])
    assert sndr_record.main() == 1
    text = record.read_text()
    assert "make sndr_sweep" in text and "74.50" in text
    assert "The run at fast_hot gave no sweep" in text and "no such vector" in text
    assert sndr_record.overload([(-10, 70), (-5, 75), (-2.5, 76), (0, 60)]) == (-2.5, 76, 0)


def test_sndr_and_budget_come_from_the_noise_averaged_over_the_seeds():
    corner = blocks.read_corner(CASES / "model_corner_typ.toml")
    points, seeds = 1 << 14, (1, 2, 3, 4)
    values, _ = model_sndr.budget(corner, -6.0, points, seeds)
    signal, noise, sndr, ktc, thermal, flicker = [], [], [], [], [], []
    for seed in seeds:
        figures, loop, _ = model_sndr.run_model(corner, model_sndr.modulator.Effects(), -6.0, points, seed)
        signal.append(figures["signal_v2"])
        noise.append(figures["noise_v2"])
        sndr.append(figures["sndr_db"])
        ktc.append(model_sndr.spectrum.in_band(loop.last["ktc"]))
        thermal.append(model_sndr.spectrum.in_band(loop.last["thermal"]))
        flicker.append(model_sndr.spectrum.in_band(loop.last["flicker"]))
    assert len(set(sndr)) == 4
    assert values["sndr_db"] == pytest.approx(10 * math.log10(sum(signal) / sum(noise)), abs=1e-9)
    assert values["noise_v2"] == pytest.approx(sum(noise) / 4, rel=1e-12)
    assert values["sndr_lowest_seed_db"] == pytest.approx(min(sndr), abs=1e-12)
    assert values["lowest_seed"] == seeds[sndr.index(min(sndr))]
    assert values["ktc_v2"] == pytest.approx(sum(ktc) / 4, rel=1e-12)
    assert values["thermal_estimate_v2"] == pytest.approx(sum(thermal) / 4, rel=1e-12)
    assert values["flicker_estimate_v2"] == pytest.approx(sum(flicker) / 4, rel=1e-12)


def test_the_blocks_simulate_once_for_every_seed(tmp_path, monkeypatch, capsys):
    calls = []

    def simulate(*arguments, **options):
        calls.append(arguments)
        return blocks.read_corner(CASES / "model_corner_typ.toml")

    assert run_bench(tmp_path, monkeypatch, simulate) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert len(calls) == 1
    assert int(figures["seeds"]) >= 4
    assert float(figures["sndr_lowest_seed_db"]) <= float(figures["sndr_db"])


@pytest.mark.parametrize("seeds", ["1,2,3", "1,2,3,3"])
def test_fewer_than_four_seeds_are_refused(seeds):
    with pytest.raises(argparse.ArgumentTypeError):
        model_sndr.seed_list(seeds)
