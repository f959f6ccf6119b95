import re
import sys

import pytest

from benches import trim_flow

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
 </items>
</report-database>
"""


def timing(setup_slow, setup_fast, hold_slow, hold_fast):
    return {"setup_slack_slow_ns": setup_slow, "setup_slack_fast_ns": setup_fast,
            "hold_slack_slow_ns": hold_slow, "hold_slack_fast_ns": hold_fast}


@pytest.mark.parametrize("figures, setup, hold", [
    (timing(1.5, 2.5, 0.40, 0.18), 1.5, 0.18),
    (timing(2.5, 1.5, 0.18, 0.40), 1.5, 0.18),
    (timing(-0.3, 0.2, 0.05, -0.01), -0.3, -0.01),
])
def test_worst_slack_of_either_corner(figures, setup, hold):
    assert trim_flow.worst_slack(figures, "setup") == setup
    assert trim_flow.worst_slack(figures, "hold") == hold


def fake_flow(tmp_path, monkeypatch, log_text):
    """main() with every tool replaced by one that leaves a clean result and the given timing log."""
    flow_home, kit = tmp_path / "flow", tmp_path / "pdk"
    libraries = flow_home / "platforms" / trim_flow.PLATFORM / "lib"
    libraries.mkdir(parents=True)
    (flow_home / "Makefile").write_text("")
    for name in ("sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"):
        (libraries / name).write_text("")
    checker = kit / trim_flow.PLATFORM / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    checker.parent.mkdir(parents=True)
    checker.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    work = folder / "orfs"

    def run(command, log, env=None, allowed=(0,)):
        results = work / "results" / trim_flow.PLATFORM / "trim_search" / "base"
        reports = work / "reports" / trim_flow.PLATFORM / "trim_search" / "base"
        if command[0] == "make":
            results.mkdir(parents=True)
            reports.mkdir(parents=True)
            for name in ("6_final.gds", "6_final.odb", "6_final.spef"):
                (results / name).write_text("")
            (reports / "5_route_drc.rpt").write_text("")
        elif command[0] == "openroad":
            log.write_text(log_text)
        else:
            (folder / "drc").mkdir()
            (folder / "drc" / "6_final_trim_search_full.lyrdb").write_text(LYRDB)
        return 0

    monkeypatch.setattr(trim_flow, "run", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(sys, "argv", ["trim_flow.py"])
    return trim_flow.main()


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1952.06, 0.425), (1952.67, 0.179), 1952.06, 0.179),
    ((3.2, -0.05), (1.1, 0.31), 1.1, -0.05),
])
def test_the_bench_prints_the_worse_corner(tmp_path, monkeypatch, capsys, slow, fast, setup, hold):
    log = (f"setup_slack_slow_ns = {slow[0]}\nhold_slack_slow_ns = {slow[1]}\n"
           f"setup_slack_fast_ns = {fast[0]}\nhold_slack_fast_ns = {fast[1]}\nantenna_violations = 0\n")
    assert fake_flow(tmp_path, monkeypatch, log) == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(figures["setup_slack_ns"]) == pytest.approx(setup)
    assert float(figures["hold_slack_ns"]) == pytest.approx(hold)
    assert figures["violations"] == "0"


def test_a_timing_log_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    log = "setup_slack_slow_ns = 3.2\nhold_slack_slow_ns = 0.4\nsetup_slack_fast_ns = 1.1\nantenna_violations = 0\n"
    assert fake_flow(tmp_path, monkeypatch, log) == 1
    assert "hold_slack_fast_ns" in capsys.readouterr().err
