"""Saturation margin of ota1's cascodes, current sources and booster devices, V_DS less the PSP model's own V_DSAT.

Extraction renumbers the devices and splits them into fingers, so each one is found by its type, gate and
channel nets, and reported by its schematic name with the worst of its fingers.
"""

import json
import math
import os
import sys
from pathlib import Path

CELL = "ota1"
ENDS = ["low", "high"]
QUANTITIES = ["vds", "vdss"]
SCRIPT = "saturation.cir"
DEVICES = "saturation.json"

# schematic name, type, gate and channel ends, where "?net" names an inner net at its first use
RULES = [
    ("M5", "nmos", "gnp", ("outp", "foldp")),
    ("M6", "nmos", "gnn", ("outn", "foldn")),
    ("M7", "pmos", "gpp", ("outp", "?sp")),
    ("M8", "pmos", "gpn", ("outn", "?sn")),
    ("M9", "pmos", "ibias", ("vdd", "sp")),
    ("M10", "pmos", "ctrl", ("vdd", "sp")),
    ("M11", "pmos", "ibias", ("vdd", "sn")),
    ("M12", "pmos", "ctrl", ("vdd", "sn")),
    ("M1", "pmos", "inp", ("foldn", "?tail")),
    ("M2", "pmos", "inn", ("foldp", "tail")),
    ("MT", "pmos", "ibias", ("vdd", "tail")),
    ("M3", "nmos", "?nbias", ("foldp", "vss")),
    ("M4", "nmos", "nbias", ("foldn", "vss")),
]

# booster_n holds a folding node, booster_p a cascode source
for booster, sense, out in (("x1", "foldp", "gnp_b"), ("x2", "foldn", "gnn_b")):
    RULES += [
        (f"{booster}.M2", "pmos", sense, (out, f"?{booster}.tail")),
        (f"{booster}.M1", "pmos", "?vrn" if booster == "x1" else "vrn", (f"{booster}.tail", f"?{booster}.mirror")),
        (f"{booster}.M5", "pmos", "ibias", ("vdd", f"{booster}.tail")),
        (f"{booster}.M3", "nmos", f"{booster}.mirror", (f"{booster}.mirror", "vss")),
        (f"{booster}.M4", "nmos", f"{booster}.mirror", (out, "vss")),
    ]
for booster, sense, out in (("x3", "sp", "gpp_b"), ("x4", "sn", "gpn_b")):
    RULES += [
        (f"{booster}.M2", "nmos", sense, (out, f"?{booster}.tail")),
        (f"{booster}.M1", "nmos", "?vrp" if booster == "x3" else "vrp", (f"{booster}.tail", f"?{booster}.mirror")),
        (f"{booster}.M5", "nmos", "nbias", (f"{booster}.tail", "vss")),
        (f"{booster}.M3", "pmos", f"{booster}.mirror", (f"{booster}.mirror", "vdd")),
        (f"{booster}.M4", "pmos", f"{booster}.mirror", (out, "vdd")),
    ]

NAMES = [name for name, *_ in RULES]
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class MarginError(Exception):
    pass


def read_subcircuits(text):
    """{name: (ports, [(instance, nets, model)])} from a SPICE netlist, in lower case."""
    lines = []
    for line in text.lower().split("\n"):
        line = line.strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        if words[0] == ".subckt":
            current = subcircuits[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x" and len(words) > 2:
            current[1].append((words[0], words[1:-1], words[-1]))
    return subcircuits


def flatten(subcircuits, cell, instance):
    """[(path, kind, drain, gate, source)] of the cell's MOS devices, inner nets named by their instance path."""
    if cell not in subcircuits:
        raise MarginError(f"the netlist has no subcircuit {cell}")
    ports = subcircuits[cell][0]
    devices = []

    def walk(name, path, nets):
        for child, connections, model in subcircuits[name][1]:
            mapped = [nets.get(net, f"{path}{net}") for net in connections]
            if model in KINDS:
                if len(mapped) != 4:
                    raise MarginError(f"{path}{child} has {len(mapped)} terminals")
                devices.append((f"{instance}.{path}{child}", KINDS[model], *mapped[:3]))
            elif model in subcircuits:
                inner = subcircuits[model][0]
                if len(inner) != len(mapped):
                    raise MarginError(f"{path}{child} gives {model} {len(mapped)} nets for {len(inner)} ports")
                walk(model, f"{path}{child}.", dict(zip(inner, mapped)))

    walk(cell, "", {port: port for port in ports})
    return devices, set(ports)


def identify(devices, ports):
    """{schematic name: [device paths]} by the rules, every name found and no device claimed twice."""
    bound, found, claimed = {}, {}, {}

    def fits(pattern, net, fresh):
        if pattern.startswith("?"):
            if pattern[1:] in bound:
                return net == bound[pattern[1:]]
            return net not in ports and net not in bound.values() and fresh.setdefault(pattern[1:], net) == net
        if pattern not in ports and pattern not in bound:
            raise MarginError(f"the net {pattern} is neither a port of {CELL} nor found yet")
        return net == bound.get(pattern, pattern)

    for name, kind, gate, channel in RULES:
        matches, bindings = [], {}
        for path, device_kind, drain, device_gate, source in devices:
            if device_kind != kind:
                continue
            for ends in ((drain, source), (source, drain)):
                fresh = {}
                if fits(gate, device_gate, fresh) and all(fits(pattern, net, fresh) for pattern, net in zip(channel, ends)):
                    matches.append(path)
                    for key, net in fresh.items():
                        bindings.setdefault(key, set()).add(net)
                    break
        if not matches:
            raise MarginError(f"{CELL} has no {kind} {name} with gate {gate} and channel {' to '.join(channel)}")
        for key, nets in bindings.items():
            if len(nets) > 1:
                raise MarginError(f"the fingers of {name} disagree on the net {key}: {', '.join(sorted(nets))}")
            bound[key] = nets.pop()
        for path in matches:
            if path in claimed:
                raise MarginError(f"{path} fits both {claimed[path]} and {name}")
            claimed[path] = name
        found[name] = matches
    return found


def vectors(path, kind):
    return [f"@n.{path}.nsg13_lv_{kind}[{quantity}]" for quantity in QUANTITIES]


def write_names(netlist, instance, folder):
    """The control script that lists the vectors to save, and the devices behind them."""
    devices, ports = flatten(read_subcircuits(Path(netlist).read_text()), CELL, instance.lower())
    found = identify(devices, ports)
    kinds = {path: kind for path, kind, *_ in devices}
    named = {name: [vectors(path, kinds[path]) for path in paths] for name, paths in found.items()}
    folder = Path(folder)
    (folder / DEVICES).write_text(json.dumps(named, indent=1))
    listed = " ".join(vector for fingers in named.values() for finger in fingers for vector in finger)
    (folder / SCRIPT).write_text(f"* saturation check vectors\n.control\nset saturation_vectors = ( {listed} )\n.endc\n")
    return found


def read_values(text):
    """{(end, vector): value} from the deck's 'saturation END VECTOR VALUE' lines."""
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if len(words) < 2 or words[0] != "saturation" or words[1] not in ENDS:
            continue
        try:
            value = float(words[3]) if len(words) == 4 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MarginError(f"line {number} is not 'saturation END VECTOR VALUE': {line.strip()[:100]}")
        values[(words[1], words[2])] = value
    return values


def margins(devices, values):
    """{name: {end: (margin, vds, vdss)}} in volts, the worst finger of each device."""
    result = {}
    for name in NAMES:
        fingers = devices.get(name)
        if not fingers:
            raise MarginError(f"no device was found for {name}")
        result[name] = {}
        for end in ENDS:
            worst = None
            for finger in fingers:
                try:
                    vds, vdss = (values[(end, vector)] for vector in finger)
                except KeyError:
                    raise MarginError(f"the run printed no {' and '.join(finger)} for {name} at the {end} end") from None
                if worst is None or vds - vdss < worst[0]:
                    worst = (vds - vdss, vds, vdss)
            result[name][end] = worst
    return result


def report(found):
    lines = [f"{'device':8} " + " ".join(f"{end + '_mv':>9} {'vds_mv':>7} {'vdsat_mv':>8}" for end in ENDS)]
    for name, ends in found.items():
        lines.append(f"{name:8} " + " ".join(f"{margin * 1e3:9.1f} {vds * 1e3:7.1f} {vdss * 1e3:8.1f}" for margin, vds, vdss in ends.values()))
    name, end = min(((name, end) for name in found for end in ENDS), key=lambda key: found[key[0]][key[1]][0])
    lines.append(f"worst device {name} at the {end} end of the swing")
    lines.append(f"margin_min_mv = {found[name][end][0] * 1e3:.1f}")
    return "\n".join(lines)


def main(arguments):
    if arguments[:1] == ["names"]:
        if len(arguments) != 4:
            print("Error: usage: saturation.py names NETLIST INSTANCE FOLDER")
            return 1
        try:
            found = write_names(*arguments[1:])
        except (MarginError, OSError) as error:
            # ngspice ignores the exit code of shell, so the error line is what voids the run
            print(f"Error: saturation check: {error}")
            return 1
        print(f"saturation check: {sum(map(len, found.values()))} fingers of {len(found)} devices")
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = json.loads((folder / DEVICES).read_text())
        found = margins(devices, read_values((folder / "run.log").read_text(errors="replace")))
    except (MarginError, OSError, ValueError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1
    print(report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
