"""The trim search through the stock OpenROAD flow on sg13g2_stdcell, then timing and design rules of the result."""

import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "trim_search"
PLATFORM = "ihp-sg13g2"
THREADS = 2
CORNERS = ("slow", "fast")

# the density rules hold for the whole chip after its fill, not for a block alone
DRC_OPTIONS = ["--no_density", "--antenna", "--mp=1", "--density_thr=1"]


class FlowError(Exception):
    pass


def run(command, log, env=None, allowed=(0,)):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode not in allowed:
        raise FlowError(f"{Path(command[0]).name} stopped with code {result.returncode} (see {log})")
    return result.returncode


def required(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def route_violations(report):
    """Violations left by the detailed router: one 'violation type' line each, none in a clean report."""
    return len(re.findall(r"^\s*violation type:", required(report).read_text(), re.MULTILINE))


def drc_violations(database):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.parse(required(database)).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{database} is garbled: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{database} holds no list of markers")
    return len(items.findall("item"))


def read_figures(text, names):
    """name = number lines of the timing script, each of the names exactly once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        if name in found:
            raise FlowError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"the timing script printed no {', '.join(missing)}")
    return found


def worst_slack(timing, kind):
    """The smaller slack of the slow and the fast corner, which the row judges (ns)."""
    return min(timing[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM
    work = folder / "orfs"
    results = work / "results" / PLATFORM / "trim_search" / "base"
    reports = work / "reports" / PLATFORM / "trim_search" / "base"
    libraries = flow_home / "platforms" / PLATFORM / "lib"

    try:
        required(flow_home / "Makefile")
        shutil.rmtree(work, ignore_errors=True)
        env = dict(os.environ, FLOW_HOME=str(flow_home))
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={THREADS}", "finish"], folder / "flow.log", env=env)

        # the kit's own rule deck on one thread, which exits with 1 when it finds markers
        checker = required(kit / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py")
        python = os.environ.get("PYTHON_EXE", sys.executable)
        shutil.rmtree(folder / "drc", ignore_errors=True)
        code = run([python, str(checker), f"--path={required(results / '6_final.gds')}", "--topcell=trim_search",
                    f"--run_dir={folder / 'drc'}", *DRC_OPTIONS], folder / "drc.log", allowed=(0, 1))
        drc = drc_violations(folder / "drc" / "6_final_trim_search_full.lyrdb")
        if code and not drc:
            raise FlowError(f"the rule deck failed without markers (see {folder / 'drc.log'})")
        routing = route_violations(reports / "5_route_drc.rpt")

        for name in ("6_final.odb", "6_final.spef"):
            required(results / name)
        timing_env = dict(env, RESULTS=str(results), SDC=str(DESIGN / "constraint.sdc"),
                          SLOW_LIB=str(required(libraries / "sg13g2_stdcell_slow_1p08V_125C.lib")),
                          FAST_LIB=str(required(libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib")))
        run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(DESIGN / "timing.tcl")],
            folder / "timing.log", env=timing_env)
        names = [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in CORNERS]
        timing = read_figures((folder / "timing.log").read_text(), names + ["antenna_violations"])
    except FlowError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1

    antenna = int(timing["antenna_violations"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in names:
        print(f"{name} = {timing[name]:.4f}")
    print(f"setup_slack_ns = {worst_slack(timing, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(timing, 'hold'):.4f}")
    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"violations = {routing + antenna + drc}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
