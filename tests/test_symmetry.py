import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import symmetry  # noqa: E402

SCRIPT = Path(symmetry.__file__)
CASES = Path(__file__).resolve().parent / "cases"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_typed_netlist_reads_back():
    halves, sided = symmetry.balance(symmetry.read_capacitors(CASES / "symmetry_ota1.spice"))
    by_pair = {(p, n): (cp, cn, relative) for p, n, cp, cn, relative in halves}
    cp, cn, relative = by_pair["foldp", "foldn"]
    assert cp == pytest.approx(11.1e-15) and cn == pytest.approx(10.7e-15)
    assert relative == pytest.approx(0.4 / 10.9)
    assert by_pair["outp", "outn"][2] == pytest.approx(0.0)
    worst = max(sided, key=lambda row: abs(row[3] - row[4]))
    assert worst[:3] == ("ctrl", "foldp", "foldn")
    assert worst[3] - worst[4] == pytest.approx(0.9e-15)


def test_command_prints_the_worst_and_meets_the_aim():
    result = run(CASES / "symmetry_ota1.spice", "--max-percent", 5, "--max-coupling", 1)
    assert result.returncode == 0, result.stderr
    assert "largest difference: 3.67 % (foldp/foldn)" in result.stdout
    assert "largest one-sided coupling: 0.900 fF (ctrl to foldp" in result.stdout


def test_limits_fail_when_exceeded():
    result = run(CASES / "symmetry_ota1.spice", "--max-percent", 3, "--max-coupling", 0.5)
    assert result.returncode == 1
    assert "difference above 3 %" in result.stderr and "coupling above 0.5 fF" in result.stderr


@pytest.mark.parametrize("case, reason", [
    ("symmetry_garbled.spice", "line 5 has an unreadable value"),
    ("symmetry_no_gpn.spice", "no capacitance on gpn"),
    ("no_such_netlist.spice", "No such file"),
])
def test_bad_netlists_fail(case, reason):
    result = run(CASES / case)
    assert result.returncode == 1
    assert reason in result.stderr


def test_file_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt ota1 a b\nX1 a b sg13_lv_nmos w=1u l=1u\n.ends\n")
    result = run(path)
    assert result.returncode == 1 and "no capacitors" in result.stderr
