"""SNDR of the modulator model with its parameters from block simulations at this corner."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, modulator, spectrum  # noqa: E402

POINTS = 1 << 19
LEVEL = -6.0
# the sndr row takes the noise averaged over at least four seeds, since one seed moves it by a few tenths of a dB
SEEDS = (1, 2, 3, 4)
LEAST_SEEDS = 4
# the spectrum file keeps every bin up to 5 kHz and a mean over each 1/20 decade above
SPECTRUM_DETAIL = 5e3
NOTE = ("note: thermal and flicker noise are estimates from ngspice .noise of each OTA in its phase-2 "
        "configuration, since ngspice has no periodic noise analysis")


def run_model(corner, effects, level, points, seed):
    samples, signal_bin = spectrum.sine(points, level)
    loop = modulator.Modulator(corner, effects, seed=seed)
    bits = loop.run(samples)
    return spectrum.analyse(bits, signal_bin), loop, bits


def averaged(corner, level, points, seeds):
    """Signal and in-band noise of the whole model averaged over the seeds, each seed's SNDR, and the noise parts.

    The noise powers are averaged first, so the SNDR is that of the mean noise, not a mean of decibels.
    """
    signal, noise, seed_sndr, parts, first_bits = [], [], [], {}, None
    for seed in seeds:
        figures, loop, bits = run_model(corner, modulator.Effects(), level, points, seed)
        signal.append(figures["signal_v2"])
        noise.append(figures["noise_v2"])
        seed_sndr.append(figures["sndr_db"])
        for name, sequence in loop.last.items():
            parts.setdefault(name, []).append(spectrum.in_band(sequence))
        if first_bits is None:
            first_bits = bits
    mean_signal, mean_noise = float(numpy.mean(signal)), float(numpy.mean(noise))
    return {
        "sndr_db": 10 * math.log10(mean_signal / mean_noise) if mean_noise > 0 else math.inf,
        "signal_v2": mean_signal,
        "noise_v2": mean_noise,
        "seed_sndr_db": seed_sndr,
        "parts": {name: float(numpy.mean(values)) for name, values in parts.items()},
    }, first_bits


def budget(corner, level, points, seeds):
    """SNDR of the whole model over the seeds and the parts of the in-band noise, in V^2 at the input, and the
    bits of the first seed for the spectrum file. The runs without noise draw no random numbers, so they run once.
    """
    mean, bits = averaged(corner, level, points, seeds)
    quantization, _, _ = run_model(None, modulator.Effects.none(), level, points, seeds[0])
    distortion, _, _ = run_model(corner, modulator.Effects.none(gain=True, settling=True), level, points, seeds[0])
    values = {
        "sndr_db": mean["sndr_db"],
        "sndr_lowest_seed_db": min(mean["seed_sndr_db"]),
        "lowest_seed": seeds[mean["seed_sndr_db"].index(min(mean["seed_sndr_db"]))],
        "seeds": len(seeds),
        "signal_v2": mean["signal_v2"],
        "noise_v2": mean["noise_v2"],
        "ktc_v2": mean["parts"]["ktc"],
        "thermal_estimate_v2": mean["parts"]["thermal"],
        "flicker_estimate_v2": mean["parts"]["flicker"],
        "quantization_v2": quantization["noise_v2"],
        "distortion_v2": distortion["harmonics_v2"],
        "gain_only_sndr_db": distortion["sndr_db"],
        "ideal_sqnr_db": quantization["sndr_db"],
    }
    return values, bits


def parameters(corner):
    first, second, settling = corner.first, corner.second, corner.settling
    return {
        "ota1_gain_min_db": 20 * math.log10(min(first.gain)),
        "ota2_gain_min_db": 20 * math.log10(min(second.gain)),
        "cs1_pf": first.sampling * 1e12,
        "cint1_pf": first.integrating * 1e12,
        "ota1_white_nv": math.sqrt(first.white) * 1e9,
        "ota1_corner_khz": first.corner * 1e-3,
        "ota2_white_nv": math.sqrt(second.white) * 1e9,
        "ota2_corner_khz": second.corner * 1e-3,
        "settle_tau_ns": settling.tau * 1e9,
        "slew_v_per_us": settling.slew * 1e-6,
        "doublet": settling.doublet,
        "doublet_tau_us": settling.doublet_tau * 1e6,
    }


def write_spectrum(path, bits):
    """Frequency (Hz) and power (dBFS) of the output at -6 dBFS."""
    output = (2 * numpy.asarray(bits, dtype=float) - 1)
    power = spectrum.power_spectrum(output)
    frequency = numpy.fft.rfftfreq(len(output), 1 / spectrum.SAMPLE_RATE)
    # full scale is a sine of amplitude 1, power 0.5
    decibels = 10 * numpy.log10(numpy.maximum(power / 0.5, 1e-30))
    lines = ["# model output spectrum, Hann window, 0 dBFS is a full-scale sine", "frequency_hz power_dbfs"]
    detail = frequency <= SPECTRUM_DETAIL
    lines += [f"{f:.6g} {p:.3f}" for f, p in zip(frequency[detail][1:], decibels[detail][1:])]
    edges = numpy.logspace(math.log10(SPECTRUM_DETAIL), math.log10(frequency[-1]), 50)
    for low, high in zip(edges, edges[1:]):
        chosen = (frequency > low) & (frequency <= high)
        if chosen.any():
            mean = 10 * math.log10(max(power[chosen].mean() / 0.5, 1e-30))
            lines.append(f"{math.sqrt(low * high):.6g} {mean:.3f}")
    path.write_text("\n".join(lines) + "\n")


def sweep(corner, levels, points, seeds):
    """SNDR of the noise averaged over the seeds at each input level (dBFS)."""
    return [(level, averaged(corner, level, points, seeds)[0]["sndr_db"]) for level in levels]


def level_list(text):
    low, high, step = (float(word) for word in text.split(":"))
    count = int(round((high - low) / step))
    return [low + k * step for k in range(count + 1)]


def seed_list(text):
    seeds = tuple(int(word) for word in text.split(","))
    if len(set(seeds)) != len(seeds) or len(seeds) < LEAST_SEEDS:
        raise argparse.ArgumentTypeError(f"{text} is not {LEAST_SEEDS} or more different seeds")
    return seeds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--seeds", type=seed_list, default=SEEDS, help="noise seeds, comma-separated")
    parser.add_argument("--levels", help="also sweep the input level, low:high:step in dBFS")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])

    try:
        corner = blocks.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, celsius)
    except blocks.BlockError as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    simulation = resource.getrusage(resource.RUSAGE_CHILDREN)

    values, bits = budget(corner, LEVEL, arguments.points, arguments.seeds)
    values.update(parameters(corner))
    if not all(math.isfinite(value) for value in values.values()):
        print("model_sndr: a figure is not finite", file=sys.stderr)
        return 1
    write_spectrum(folder / "sndr_spectrum.txt", bits)
    blocks.write_corner(corner, folder / "sndr_corner.toml",
                        [f"generated by benches/model_sndr.py: block parameters at {os.environ.get('SIGNOFF_CORNER', 'its corner')}"])

    rows = []
    if arguments.levels:
        rows = sweep(corner, level_list(arguments.levels), arguments.points, arguments.seeds)
        with open(folder / "sndr_levels.txt", "w") as table:
            table.write("level_dbfs sndr_db\n")
            table.writelines(f"{level:g} {sndr:.2f}\n" for level, sndr in rows)

    own = resource.getrusage(resource.RUSAGE_SELF)
    values["simulation_cpu_s"] = simulation.ru_utime + simulation.ru_stime
    values["cpu_s"] = values["simulation_cpu_s"] + own.ru_utime + own.ru_stime
    lines = [f"{name} = {value:.6g}" for name, value in values.items()]
    (folder / "sndr_figures.txt").write_text(NOTE + "\n" + "\n".join(lines) + "\n")
    print(NOTE)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
