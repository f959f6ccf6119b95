"""Balance of the extracted wiring capacitance between the two halves of each differential pair."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

PAIRS = [
    ("foldp", "foldn"), ("outp", "outn"), ("sp", "sn"), ("gnp", "gnn"), ("gpp", "gpn"),
    ("gnp_b", "gnn_b"), ("gpp_b", "gpn_b"), ("x1_tail", "x2_tail"), ("x1_mirror", "x2_mirror"),
    ("x3_tail", "x4_tail"), ("x3_mirror", "x4_mirror"), ("x5_tpa", "x5_tna"), ("x5_tpb", "x5_tnb"), ("inp", "inn"),
]
BIAS = ["ctrl", "ibias", "nbias", "vrn", "vrp", "tail", "p1", "p1b", "p2", "p2b"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class NetlistError(Exception):
    pass


def value(word):
    found = NUMBER.match(word)
    if not found:
        raise ValueError(word)
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def read_capacitors(path):
    """Capacitors of the netlist as (node, node, farads); the file must hold at least one."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:]
        else:
            lines.append([number, raw])
    capacitors = []
    subcircuits = 0
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}: capacitor line {number} has no value: {line.strip()}")
        try:
            farads = value(words[3].split("=")[-1])
        except ValueError:
            raise NetlistError(f"{path}: capacitor line {number} has an unreadable value: {line.strip()}") from None
        capacitors.append((words[1], words[2], farads))
    if subcircuits != 1:
        raise NetlistError(f"{path}: {subcircuits} subcircuits, expected one")
    if not capacitors:
        raise NetlistError(f"{path}: no capacitors")
    return capacitors


def balance(capacitors, pairs=PAIRS, bias=BIAS):
    """Relative total-capacitance difference of each pair and the one-sided coupling of each bias net to each pair."""
    total = defaultdict(float)
    coupling = defaultdict(float)
    for first, second, farads in capacitors:
        if first == second:
            continue
        total[first] += farads
        total[second] += farads
        coupling[first, second] += farads
        coupling[second, first] += farads
    missing = sorted({net for pair in pairs for net in pair if net not in total} | {net for net in bias if net not in total})
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing)}")
    halves = []
    for p, n in pairs:
        mean = (total[p] + total[n]) / 2
        halves.append((p, n, total[p], total[n], (total[p] - total[n]) / mean))
    sided = []
    for net in bias:
        for p, n in pairs:
            if net in (p, n):
                continue
            sided.append((net, p, n, coupling[net, p], coupling[net, n]))
    return halves, sided


def main():
    parser = argparse.ArgumentParser(description="capacitance balance of the differential pairs in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--max-percent", type=float, help="fail above this difference between halves")
    parser.add_argument("--max-coupling", type=float, help="fail above this one-sided coupling, fF")
    arguments = parser.parse_args()
    try:
        halves, sided = balance(read_capacitors(arguments.netlist))
    except NetlistError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1

    print(f"{'pair':<22}{'p fF':>9}{'n fF':>9}{'diff %':>9}")
    for p, n, cp, cn, relative in halves:
        print(f"{p + '/' + n:<22}{cp * 1e15:9.2f}{cn * 1e15:9.2f}{relative * 100:9.2f}")
    worst = max(halves, key=lambda row: abs(row[4]))
    one_sided = max(sided, key=lambda row: abs(row[3] - row[4]))
    net, p, n, cp, cn = one_sided
    print(f"largest difference: {abs(worst[4]) * 100:.2f} % ({worst[0]}/{worst[1]})")
    print(f"largest one-sided coupling: {abs(cp - cn) * 1e15:.3f} fF ({net} to {p} {cp * 1e15:.3f} fF, "
          f"to {n} {cn * 1e15:.3f} fF)")
    failed = []
    if arguments.max_percent is not None and abs(worst[4]) * 100 > arguments.max_percent:
        failed.append(f"difference above {arguments.max_percent:g} %")
    if arguments.max_coupling is not None and abs(cp - cn) * 1e15 > arguments.max_coupling:
        failed.append(f"one-sided coupling above {arguments.max_coupling:g} fF")
    if failed:
        print(f"symmetry: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
