"""The trim search in Icarus, with the loop model closing the loop through benches/trim_testbench.py."""

import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SOURCES = [ROOT / "rtl" / "trim_search.sv"]
TOP = "trim_search"
TESTS = ("searches", "reset_in_search")


class BenchError(Exception):
    pass


def read_results(folder):
    """Failure messages and the unknown outputs' names of every test, from the testbench's files."""
    messages, unknown = [], set()
    searches = cycles = 0
    for test in TESTS:
        path = folder / f"{test}.json"
        if not path.is_file():
            raise BenchError(f"{path.name} is missing, so the test {test} did not finish")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"{path.name} is garbled: {error}") from None
        if not isinstance(data, dict):
            raise BenchError(f"{path.name} holds no table of results")

        failures = data.get("failures")
        if not isinstance(failures, list) or not all(isinstance(line, str) for line in failures):
            raise BenchError(f"{path.name} has no list of failures")
        names = data.get("unknown_outputs")
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise BenchError(f"{path.name} has no list of unknown outputs")
        for key in ("searches", "cycles"):
            if not isinstance(data.get(key), int) or isinstance(data.get(key), bool) or data[key] < 1:
                raise BenchError(f"{path.name} gives no {key}")

        messages += [f"{test}: {line}" for line in failures]
        unknown.update(names)
        searches += data["searches"]
        cycles += data["cycles"]
    return {"messages": messages, "unknown": sorted(unknown), "searches": searches, "cycles": cycles}


def simulate(folder):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    for test in TESTS:
        (folder / f"{test}.json").unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, always=True, timescale=("1ns", "1ps"),
                 build_args=["-Wall"], log_file=folder / "iverilog.log")
    xml = runner.test(test_module="benches.trim_testbench", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                      results_xml=str(folder / "results.xml"), seed=1, log_file=folder / "icarus.log")
    tests, failed = get_results(Path(xml))
    if tests != len(TESTS) or failed:
        raise BenchError(f"{failed} of {tests} cocotb tests failed or stopped, {len(TESTS)} expected "
                         f"(see {folder / 'icarus.log'})")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        simulate(folder)
        results = read_results(folder)
    except (BenchError, RuntimeError, OSError, ImportError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    for line in results["messages"]:
        print(f"FAIL {line}")
    for name in results["unknown"]:
        print(f"unknown after reset: {name}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {len(results['messages'])}")
    print(f"unknown_outputs = {len(results['unknown'])}")
    print(f"searches = {results['searches']}")
    print(f"cycles = {results['cycles']}")
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
