"""Writes doc/sndr_sweep.rst from the model_sndr runs of make sndr_sweep, failed runs included."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DROP = 6.0


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def read_levels(folder, corner):
    path = folder / "spec" / "model_sndr" / corner / "sndr_levels.txt"
    rows = []
    for line in path.read_text().splitlines()[1:]:
        level, sndr = line.split()
        rows.append((float(level), float(sndr)))
    if not rows:
        raise ValueError(f"{path} holds no level")
    return rows


def read_figures(folder, corner):
    path = folder / "spec" / "model_sndr" / corner / "sndr_figures.txt"
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def overload(rows):
    """Level of the best SNDR, and the first level above it whose SNDR lies 6 dB or more below the best."""
    best_level, best = max(rows, key=lambda row: row[1])
    above = [level for level, sndr in rows if level > best_level and sndr <= best - DROP]
    return best_level, best, (min(above) if above else None)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--command", required=True)
    parser.add_argument("--output", default=str(ROOT / "doc" / "sndr_sweep.rst"))
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of each model_sndr run")
    arguments = parser.parse_args()

    lines = ["SNDR against input level", "========================", "",
             "The model of the modulator was run with its parameters from the block simulations of model_sndr "
             "(extracted ota1, the other blocks from their schematics) for a coherent sine near 370 Hz of "
             "524,288 points, Hann window, band 0.5 Hz to 1 kHz. Thermal and flicker noise are estimates from "
             "ngspice .noise, because ngspice has no periodic noise analysis. The overload point is the first "
             f"level above the best SNDR at which SNDR lies {DROP:g} dB or more below the best.", "",
             f"The record was made by ``{arguments.command}`` on revision {revision()}.", ""]
    summary, failures, sweeps = [], [], []
    for run in arguments.runs:
        corner, _, folder = run.partition("=")
        folder = Path(folder)
        try:
            rows = read_levels(folder, corner)
            figures = read_figures(folder, corner)
        except (OSError, ValueError) as error:
            log = folder.with_suffix(".log")
            tail = log.read_text(errors="replace").splitlines()[-5:] if log.exists() else []
            failures.append((corner, str(error), tail))
            continue
        best_level, best, over = overload(rows)
        summary.append((corner, f"{figures.get('sndr_db', float('nan')):.2f}", f"{best:.2f}", f"{best_level:g}",
                        "none up to 0" if over is None else f"{over:g}"))
        sweeps.append((corner, rows))

    if summary:
        lines += ["Summary", "-------", ""]
        lines += table(["corner", "SNDR at -6 dBFS (dB)", "best SNDR (dB)", "at (dBFS)", "overload (dBFS)"],
                       summary)
        lines.append("")
    for corner, rows in sweeps:
        title = f"Sweep at {corner}"
        lines += [title, "-" * len(title), ""]
        lines += table(["input (dBFS)", "SNDR (dB)"], [(f"{level:g}", f"{sndr:.2f}") for level, sndr in rows])
        lines.append("")
    if failures:
        lines += ["Failed runs", "-----------", ""]
        for corner, error, tail in failures:
            lines += [f"The run at {corner} gave no sweep ({error}). The end of its log reads:", "", "::", ""]
            lines += [f"   {line}" for line in tail] + [""]
    Path(arguments.output).write_text("\n".join(line.rstrip() for line in lines).rstrip() + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
