import math
import os
import stat
from pathlib import Path

import numpy
import pytest

from model import blocks

CASES = Path(__file__).resolve().parent / "cases"


def test_capacitors_come_from_the_integrator_netlists():
    sizes = blocks.capacitor_sizes("int1")
    assert [side for size in sizes["sampling"] for side in size] == pytest.approx([22.31e-6] * 4)
    assert list(sizes["integrating"][0]) == pytest.approx([70.66e-6] * 2)
    assert len(blocks.capacitor_sizes("int2")["sampling"]) == 4


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no output"):
        blocks.read_waves(tmp_path / "int1_gain.txt", ["vod", "vid"], scale="v-sweep")


def test_a_garbled_output_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_waves(CASES / "model_gain_garbled.txt", ["vod", "vid"], scale="v-sweep")


def test_a_value_that_was_not_printed_fails():
    with pytest.raises(blocks.BlockError):
        blocks.printed("loop = 1.2\n", "sampling_f")
    with pytest.raises(blocks.BlockError):
        blocks.printed("loop = nan\n", "loop")
    assert blocks.printed("loop = 1.206526e+00,-1.8e-03\n", "loop") == pytest.approx(1.206526)


def fake_ngspice(tmp_path, monkeypatch, text):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "int1_held.sp"
    deck.write_text("* deck\n")
    return deck


@pytest.mark.parametrize("text", ["Error: unknown subckt: ota1\nheld run complete",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06\nheld run complete",
                                  "noise simulation(s) aborted\nheld run complete",
                                  "the run stopped before its end"])
def test_a_failed_run_fails(tmp_path, monkeypatch, text):
    deck = fake_ngspice(tmp_path, monkeypatch, text)
    with pytest.raises(blocks.BlockError):
        blocks.run(deck, "held run complete")


def test_a_held_run_with_a_garbled_sweep_fails(tmp_path, monkeypatch):
    def run(deck, marker):
        (deck.parent / "int1_gain.txt").write_text((CASES / "model_gain_garbled.txt").read_text())
        return "loop = 1.2\nsampling_f = 7.5e-13\nintegrating_f = 7.5e-12\n" + marker

    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(blocks.BlockError):
        blocks.held(tmp_path, "int1", "header.spice", "cells.spice", 1.2)


def test_gain_from_the_sweep():
    vod = numpy.linspace(-0.3, 0.3, 7)
    vid = vod / 1e4 + 1e-3
    swing, gain = blocks.gain_curve(vod, vid)
    assert swing[0] == pytest.approx(-0.25)
    assert gain == pytest.approx([1e4] * 6)
    with pytest.raises(blocks.BlockError):
        blocks.gain_curve(vod, -vid)


def write_noise_raw(path, frequency, parts, gain=10.0):
    """An ASCII raw file like the held run's noise1 plot, from input-referred parts in V^2/Hz."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(parts)
    total = sum(parts.values())
    rows = [frequency, numpy.sqrt(total), gain * numpy.sqrt(total)] + [gain * numpy.sqrt(part) for part in parts.values()]
    lines = ["Title: synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{rows[0][point]:.9e}")
        lines += [f"\t{row[point]:.9e}" for row in rows[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_parts_leave_out_gate_leakage(tmp_path):
    frequency = numpy.logspace(3, 6, 16)
    parts = {
        "onoise_n.xota.x4.nsg13_lv_pmos_flicker": 3e-15 * 1e4 / frequency,
        "onoise_n.xota.x4.nsg13_lv_pmos_idid": numpy.full(16, 2e-15),
        "onoise_n.xota.x9.nsg13_lv_pmos_idid": numpy.full(16, 1e-15),
        "onoise_n.xota.x4.nsg13_lv_pmos_igs": 5e-9 / frequency ** 2,
        "onoise_n.xota.x4.nsg13_lv_pmos_igd": 2e-9 / frequency ** 2,
    }
    write_noise_raw(tmp_path / "parts.raw", frequency, parts)
    white, corner = blocks.noise_parts(tmp_path / "parts.raw")
    assert white == pytest.approx(3e-15, rel=1e-6)
    assert corner == pytest.approx(1e4, rel=1e-6)


def test_noise_parts_fail_on_a_bad_file(tmp_path):
    frequency = numpy.logspace(3, 6, 16)
    write_noise_raw(tmp_path / "thermal.raw", frequency, {"onoise_n.xota.x4.nsg13_lv_pmos_idid": numpy.full(16, 2e-15)})
    with pytest.raises(blocks.BlockError):
        blocks.noise_parts(tmp_path / "thermal.raw")
    write_noise_raw(tmp_path / "cut.raw", frequency, {"onoise_n.x.nsg13_lv_pmos_flicker": 1e-11 / frequency,
                                                      "onoise_n.x.nsg13_lv_pmos_igs": 1e-9 / frequency ** 2})
    text = (tmp_path / "cut.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(blocks.BlockError):
        blocks.noise_parts(tmp_path / "cut.raw")
    with pytest.raises(blocks.BlockError):
        blocks.noise_parts(tmp_path / "missing.raw")


def synthetic_step(tau=50e-9, slew=2.5e6, doublet=1e-4, doublet_tau=2e-6, step=-0.15, start=1e-6):
    times = numpy.arange(0, start + 6e-6, 1e-9)
    values = numpy.full(len(times), 0.27)
    elapsed = times - start
    slewing = abs(step) / slew - tau
    after = elapsed >= 0
    linear = numpy.where(elapsed < slewing, abs(step) - slew * elapsed,
                         slew * tau * numpy.exp(-(elapsed - slewing) / tau))
    error = numpy.sign(step) * linear + step * doublet * numpy.exp(-elapsed / doublet_tau)
    values[after] = 0.27 + step - error[after]
    return times, values, start


def test_settling_fit_recovers_its_parameters():
    times, values, start = synthetic_step()
    fit = blocks.settling_fit(times, values, start, 1.94e-6)
    assert fit.tau == pytest.approx(50e-9, rel=0.05)
    assert fit.slew == pytest.approx(2.5e6, rel=0.02)
    assert fit.doublet_tau == pytest.approx(2e-6, rel=0.2)
    assert fit.doublet == pytest.approx(1e-4, rel=0.3)


def test_a_settling_run_that_stops_early_fails():
    times, values, start = synthetic_step()
    keep = times < start + 2e-6
    with pytest.raises(blocks.BlockError):
        blocks.settling_fit(times[keep], values[keep], start, 1.94e-6)


def test_kept_corner_reads_back():
    corner = blocks.read_corner(CASES / "model_corner_typ.toml")
    assert corner.first.sampling == pytest.approx(1.5e-12, rel=1e-3)
    assert 20 * math.log10(min(corner.first.gain)) > 80
