import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean") / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return tree


def planned(tree, target):
    # under make test this runs inside a make, whose level and flags would add "Entering directory" lines
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-n", target], cwd=tree, env=environment,
                            capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def first_line(lines, text):
    for number, line in enumerate(lines):
        if text in line:
            return number
    raise AssertionError(f"make does not run a line with {text!r}")


def test_main_job_builds_the_layout_first(clean_tree):
    lines = planned(clean_tree, "all")
    layout = first_line(lines, "layout/ota1.tcl")
    netlist = first_line(lines, "-N ota1.spice")
    run = first_line(lines, "signoff sim signoff/modulator.toml modulator")
    assert netlist < layout < run


def test_ci_job_builds_the_layout_and_prints_pending(clean_tree):
    lines = planned(clean_tree, "test")
    layout = first_line(lines, "layout/ota1.tcl")
    tests = first_line(lines, "python3 -m pytest")
    signoff = first_line(lines, "signoff run")
    pending = first_line(lines, "cat signoff/pending")
    assert layout < tests < signoff < pending
