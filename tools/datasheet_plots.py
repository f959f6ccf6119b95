"""Plots of doc/datasheet.rst from a signoff run folder and the SNDR sweep record."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
# keep the one-bin tone peak, which path simplification drops
matplotlib.rcParams["path.simplify"] = False
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]
SIZE = (5.0, 3.2)
DPI = 110


class RunError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise RunError(f"missing {path}")
    return path


def figures(path, names=()):
    """name = value lines that a bench printed; every name asked for must be among them."""
    values = {}
    for line in need(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return values


def finish(axes, limit, xlabel, ylabel):
    axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)


def save(figure, path, caption):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {caption}")


# ota1 gain against output swing, one point between each pair of staircase steps
def gain_curve(log):
    outputs, gains = [], []
    for line in need(log).read_text().splitlines():
        match = re.match(r"^vo\s+=\s+(\S+)", line)
        if match:
            outputs.append(float(match.group(1)))
        match = re.match(r"^step (\d+) gain (\S+) dB", line)
        if match:
            step = int(match.group(1))
            gains.append(((outputs[step - 1] + outputs[step]) / 2, float(match.group(2))))
    if len(gains) != 6:
        raise RunError(f"{log}: {len(gains)} gain steps, 6 expected")
    return np.array(gains)


def plot_gain(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = gain_curve(run / "ota1_gain" / corner / "run.log")
        axes.plot(curve[:, 0], curve[:, 1], marker="o", label=corner)
    finish(axes, 80, "differential output (V)", "DC gain (dB)")
    save(figure, out / "ota1_gain.png", "ota1 DC gain against differential output, extracted ota1")


# first integrator output after the reversing step, error against its final value
def read_waves(path):
    data = np.loadtxt(need(path))
    if data.ndim != 2 or data.shape[1] < 4:
        raise RunError(f"{path}: expected time and value columns for s1 and p2")
    return data[:, 0], data[:, 1], data[:, 3]


def plot_settling(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "int1_settle" / corner
        time, s1, p2 = read_waves(folder / "int1_settle_waves.txt")
        values = figures(folder / "run.log", ("final_s1_v", "step_v", "settle_ns"))
        rises = np.nonzero((p2[1:] > p2.max() / 2) & (p2[:-1] <= p2.max() / 2))[0]
        start = time[rises[-1] + 1]
        after = (time >= start) & (time <= start + 3e-6)
        error = np.abs(s1[after] - values["final_s1_v"]) / abs(values["step_v"])
        axes.semilogy((time[after] - start) * 1e9, np.maximum(error, 1e-6), label=f"{corner}, {values['settle_ns']:.0f} ns")
    axes.axhline(5e-4, color="grey", linestyle="--", linewidth=1)
    axes.axvline(1500, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("time from the start of phase 2 (ns)")
    axes.set_ylabel("error / step")
    axes.set_ylim(1e-5, 2)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "int1_settle.png", "first integrator settling after a 0.375 V reversing step, extracted ota1")


def plot_offset(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        samples = sorted((run / "offset").glob(f"{corner}_sample_*"))
        if len(samples) != 20:
            raise RunError(f"{run / 'offset'}: {len(samples)} samples at {corner}, 20 expected")
        before = [figures(sample / "command.log")["before_trim_mv"] for sample in samples]
        after = [figures(sample / "command.log")["after_trim_mv"] for sample in samples]
        axes.scatter(np.full(20, index - 0.12), before, s=12, color="tab:red", label="before trim" if index == 0 else None)
        axes.scatter(np.full(20, index + 0.12), after, s=12, color="tab:blue", label="after trim" if index == 0 else None)
    axes.axhline(3, color="grey", linestyle="--", linewidth=1)
    axes.axhline(-3, color="grey", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("input-referred offset (mV)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "offset.png", "offset before and after trim, 20 mismatch seeds, extracted ota1 and model search")


def plot_layout(gds, out):
    picture = out / "ota1_layout.png"
    subprocess.run(["klayout", "-zz", "-rd", f"gds={need(gds)}", "-rd", f"png={picture}", "-r", "layout/picture.py"], check=True)
    need(picture)
    print(f"{picture}: drawn ota1 with its boosters and cmfb1")


# model output spectrum at -6 dBFS
def plot_spectrum(run, corner, out):
    folder = run / "model_sndr" / corner
    data = np.loadtxt(need(folder / "sndr_spectrum.txt"), comments="#", skiprows=2)
    sndr = figures(folder / "command.log")["sndr_db"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(data[:, 0], data[:, 1], linewidth=0.6, antialiased=False)
    for edge in (0.5, 1e3):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power in each bin (dBFS)")
    axes.set_ylim(-160, 0)
    axes.set_title(f"model at {corner}, -6 dBFS, SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "spectrum.png", f"model output spectrum at -6 dBFS, {corner}")


def plot_levels(sweep, out):
    figure, axes = plt.subplots(figsize=SIZE)
    corners = sorted(path.name for path in sweep.iterdir() if path.is_dir())
    if not corners:
        raise RunError(f"{sweep}: no corner folders")
    for corner in corners:
        data = np.loadtxt(need(sweep / corner / "spec" / "model_sndr" / corner / "sndr_levels.txt"), skiprows=1)
        axes.plot(data[:, 0], data[:, 1], marker=".", label=corner)
    finish(axes, 78, "input level (dBFS)", "SNDR, 0.5 Hz to 1 kHz (dB)")
    save(figure, out / "sndr_level.png", "SNDR against input level, model")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="spec folder of a signoff run of signoff/modulator.toml")
    parser.add_argument("--sweep", type=Path, default=Path("build/sndr_sweep"), help="output folder of make sndr_sweep")
    parser.add_argument("--worst", default="fast_hot", help="corner of the spectrum plot")
    parser.add_argument("--gds", type=Path, default=Path("build/layout/ota1.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    try:
        plot_gain(args.run, args.out)
        plot_settling(args.run, args.out)
        plot_offset(args.run, args.out)
        plot_spectrum(args.run, args.worst, args.out)
        plot_levels(args.sweep, args.out)
        plot_layout(args.gds, args.out)
    except (RunError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
