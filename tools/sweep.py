"""Sweeps too long for CI: the whole circuit at DC inputs across the range, and the block benches at the crossings.

Each case is one `signoff sim` run in its own folder under build/; the record under doc/ keeps every case, failures too.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]
INPUTS = [-0.45, -0.2, 0.1, 0.3, 0.45]
CROSSINGS = ["slow_cold", "fast_hot_low", "fast_cold_high", "slow_passives_fast", "fast_passives_slow"]
CROSSING_BENCHES = ["ota1_gain", "stb", "int1_settle", "startup", "clkgen"]


def simulate(config, benches, corner, folder, defines=()):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", "1", "--out", str(folder)]
    for define in defines:
        command += ["-D", define]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, done.returncode, done.stdout + done.stderr


def figures(log):
    """name = number lines that a bench printed, in order."""
    found = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.isidentifier():
                try:
                    found[name] = float(value)
                except ValueError:
                    pass
    return found


def dc_folder(corner, pins):
    return ROOT / "build" / "dc_sweep" / f"{corner}_{pins:+.2f}"


def dc_command(corner, pins):
    return ["signoff", "sim", "signoff/modulator.toml", "modulator", "--corner", corner, "-j", "1",
            "--out", str(dc_folder(corner, pins).relative_to(ROOT)), "-D", f"pins={pins}"]


def dc_case(case):
    corner, pins = case
    subprocess.run(dc_command(corner, pins), cwd=ROOT, capture_output=True, text=True)


def dc_record(cases):
    """The record of every case, from what each run left in its own folder."""
    lines = ["DC sweep of the whole circuit", "=============================", "",
             "The modulator bench runs the whole circuit on transistors for 400 cycles after reset at each DC input and "
             "corner, against the ideal loop over the same cycles, with the extracted ota1 and every other block "
             "on its schematic. Made by ``make dc_sweep`` (tools/sweep.py), one run a case with the command "
             "``signoff sim signoff/modulator.toml modulator --corner CORNER -D pins=INPUT``, unless the result "
             "names another run of the same bench and deck (a file source.txt in the case's folder). A run that "
             "stopped gives the last line its bench printed. Reruns counts the runs that the bench made again "
             "after a numerical stop.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - input (of full scale)", "     - density", "     - ideal", "     - error",
             "     - power (uW)", "     - CPU (s)", "     - iterations a cycle", "     - reruns", "     - result"]
    wanted = ["density", "ideal_density", "density_error", "power_uw", "cpu_s", "iterations_per_cycle"]
    failed = 0
    for corner, pins in cases:
        log = dc_folder(corner, pins) / "spec" / "modulator" / corner / "command.log"
        values = figures(log)
        if all(name in values for name in wanted):
            verdict = "within 0.01" if values["density_error"] <= 0.01 else "error above 0.01"
        else:
            failed += 1
            text = log.read_text(errors="replace").splitlines() if log.exists() else []
            tail = [line for line in text if line.strip()][-1:]
            verdict = f"run failed: {tail[0][:160]}" if tail else "not run to the end"
        source = dc_folder(corner, pins) / "source.txt"
        if source.exists():
            verdict += "; " + source.read_text().strip()
        cells = [f"{values[name]:.4g}" if name in values else "" for name in wanted + ["reruns"]]
        lines += [f"   * - {corner}", f"     - {pins:+.2f}"] + [f"     - {cell}" for cell in cells] + [f"     - {verdict}"]
    return "\n".join(lines) + "\n", failed


def crossing_case(corner):
    folder = ROOT / "build" / "crossings" / corner
    command, status, output = simulate("crossings/crossings.toml", CROSSING_BENCHES, corner, folder)
    return corner, command, status, output


def crossing_record(results):
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench runs once at the crossings of process, supply, temperature and passives "
             "that the specification's ranges allow, from crossings/crossings.toml, which CI does not run. Made by "
             "``make crossings`` (tools/sweep.py). Every case below gives its command and the lines that "
             "``signoff sim`` printed, failures too.", ""]
    for corner, command, status, output in results:
        lines += [corner, "-" * len(corner), "", "``" + " ".join(command) + "`` (exit " + str(status) + ")", "",
                  "::", ""]
        lines += ["   " + line for line in output.splitlines() if line.strip()]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="run a sweep that CI does not run and record it under doc/")
    parser.add_argument("sweep", choices=["dc", "crossings"])
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="dc: run these corners only")
    parser.add_argument("--inputs", nargs="+", type=float, default=INPUTS, help="dc: run these inputs only")
    parser.add_argument("--record", action="store_true", help="dc: write the record from the runs already made")
    arguments = parser.parse_args()
    if arguments.sweep == "dc":
        if not arguments.record:
            with ThreadPoolExecutor(arguments.jobs) as pool:
                list(pool.map(dc_case, [(corner, pins) for corner in arguments.corners for pins in arguments.inputs]))
        cases = [(corner, pins) for corner in CORNERS for pins in INPUTS]
        text, failed = dc_record(cases)
        (ROOT / "doc" / "dc_sweep.rst").write_text(text)
        total = len(cases)
    else:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(crossing_case, CROSSINGS))
        (ROOT / "doc" / "crossings.rst").write_text(crossing_record(results))
        failed, total = sum(result[2] != 0 for result in results), len(results)
    print(f"{total - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
