import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_trimdac_sheet_is_the_scripts_output(tmp_path):
    shutil.copy(ROOT / "cells" / "trimdac.py", tmp_path)
    subprocess.run([sys.executable, str(tmp_path / "trimdac.py")], check=True)
    assert (tmp_path / "trimdac.sch").read_text() == (ROOT / "cells" / "trimdac.sch").read_text()


def test_no_sheet_but_the_trimdac_says_a_script_typed_it():
    for sheet in (ROOT / "cells").glob("*.s[cy][hm]"):
        typed = "typed out by" in sheet.read_text()
        assert typed == (sheet.name == "trimdac.sch"), sheet.name
