import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import saturation  # noqa: E402

SCRIPT = ROOT / "benches" / "saturation.py"
DECK = ROOT / "benches" / "ota1_gain.sp"
NETLIST = ROOT / "tests" / "cases" / "saturation_ota1.spice"
SAFE = (0.300, 0.100)


def names(folder, netlist=NETLIST):
    return subprocess.run([sys.executable, str(SCRIPT), "names", str(netlist), "xota", str(folder)],
                          capture_output=True, text=True)


def post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def write_log(folder, chosen, order=1):
    """A run log with every vector the deck saves, all devices 200 mV clear but those chosen ((name, end): (vds, vdss))."""
    devices = json.loads((folder / saturation.DEVICES).read_text())
    lines = []
    for name, fingers in devices.items():
        for end in saturation.ENDS:
            vds, vdss = chosen.get((name, end), SAFE)
            for finger in fingers:
                lines += [f"saturation {end} {finger[0]} {vds:.6e}", f"saturation {end} {finger[1]} {vdss:.6e}"]
    (folder / "run.log").write_text("\n".join(["saturation check: typed case", *lines[::order]]) + "\n")


@pytest.fixture
def folder(tmp_path):
    done = names(tmp_path)
    assert done.returncode == 0, done.stdout
    return tmp_path


def figure(text):
    found = re.findall(r"(?m)^margin_min_mv = (\S+)$", text)
    assert len(found) == 1, text
    return float(found[0])


def test_devices_are_found_by_their_nets_in_an_extracted_netlist(folder):
    devices = json.loads((folder / saturation.DEVICES).read_text())
    assert list(devices) == saturation.NAMES
    assert devices["M5"] == [["@n.xota.x14.nsg13_lv_nmos[vds]", "@n.xota.x14.nsg13_lv_nmos[vdss]"]]
    assert [finger[0] for finger in devices["M3"]] == ["@n.xota.x11.nsg13_lv_nmos[vds]", "@n.xota.x12.nsg13_lv_nmos[vds]"]
    assert devices["x3.M1"][0][0] == "@n.xota.x35.nsg13_lv_nmos[vds]"
    assert devices["x4.M2"][0][0] == "@n.xota.x41.nsg13_lv_nmos[vds]"
    assert devices["M10"][0][0] == "@n.xota.x19.nsg13_lv_pmos[vds]"
    listed = (folder / saturation.SCRIPT).read_text()
    assert listed.count("[vds]") == listed.count("[vdss]") == 34


def test_known_margin_is_read_back(folder):
    write_log(folder, {("M5", "low"): (0.149, 0.143)})
    done = post(folder)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(6.0)
    assert "worst device M5 at the low end" in done.stdout
    assert re.search(r"(?m)^M5 +6\.0 +149\.0 +143\.0 +200\.0 ", done.stdout)


def test_worst_finger_of_a_device_counts(folder):
    devices = json.loads((folder / saturation.DEVICES).read_text())
    write_log(folder, {})
    text = (folder / "run.log").read_text()
    second = devices["M3"][1][1]
    text = text.replace(f"saturation high {second} {SAFE[1]:.6e}", f"saturation high {second} {0.262:.6e}")
    (folder / "run.log").write_text(text)
    done = post(folder)
    assert figure(done.stdout) == pytest.approx(38.0)
    assert "worst device M3 at the high end" in done.stdout


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worse", ["M5", "x3.M2"])
def test_worst_of_two_devices_in_either_order(folder, worse, order):
    other = "x3.M2" if worse == "M5" else "M5"
    write_log(folder, {(worse, "high"): (0.230, 0.200), (other, "low"): (0.240, 0.200)}, order)
    done = post(folder)
    assert figure(done.stdout) == pytest.approx(30.0)
    assert f"worst device {worse} at the high end" in done.stdout


def test_missing_device_fails_the_names_step(tmp_path):
    netlist = tmp_path / "ota1.spice"
    netlist.write_text(re.sub(r"(?m)^X17 .*\n", "", NETLIST.read_text()))
    done = names(tmp_path, netlist)
    assert done.returncode != 0
    assert re.search(r"(?m)^Error: saturation check: .*M8", done.stdout)
    assert not (tmp_path / saturation.SCRIPT).exists()


def test_missing_cell_fails_the_names_step(tmp_path):
    netlist = tmp_path / "ota1.spice"
    netlist.write_text(NETLIST.read_text().replace("ota1", "ota9"))
    done = names(tmp_path, netlist)
    assert done.returncode != 0 and done.stdout.startswith("Error:")


def test_missing_value_fails_the_post(folder):
    write_log(folder, {})
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text(re.sub(r"(?m)^saturation high @n\.xota\.x36\.\S+\[vdss\] .*\n", "", text))
    done = post(folder)
    assert done.returncode != 0
    assert "x3.M2" in done.stderr and "margin_min_mv" not in done.stdout


def test_unreadable_value_fails_the_post(folder):
    write_log(folder, {})
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text(text.replace("e-01\n", "e-01 mV\n", 1))
    assert post(folder).returncode != 0


def test_no_device_list_fails_the_post(folder):
    write_log(folder, {})
    (folder / saturation.DEVICES).unlink()
    assert post(folder).returncode != 0


# gain measurement of the deck on ideal sources


def measurement():
    """The deck's parameters and its control block without the saturation check, which needs the real ota1."""
    text = DECK.read_text()
    parameters = re.findall(r"(?m)^\.(?:cs)?param .*$", text)
    block = re.search(r"(?ms)^\.control\n(.*?)^\.endc$", text)[1]
    kept = [part for part in block.split("\n\n") if "saturation" not in part.split("\n")[0]]
    assert len(kept) < len(block.split("\n\n")) and "vecmin(gains)" in "\n\n".join(kept)
    assert not any("saturation" in line for part in kept for line in part.split("\n"))
    return parameters, "\n\n".join(kept)


def staircase(gains, start, hold):
    """PWL points of the outputs and inputs for seven levels from -0.3 V to +0.3 V, each step with its own gain."""
    output, error = [-0.3], [1e-3]
    for gain in gains:
        output.append(output[-1] + 0.1)
        error.append(error[-1] + 0.1 / gain)
    times, levels = [0.0], [0]
    for level in range(1, len(output)):
        times += [start + level * hold, start + level * hold + 1e-6]
        levels += [level - 1, level]
    pairs = {}
    for name, values, middle, sign in (("outp", output, 0.55, 1), ("outn", output, 0.55, -1),
                                       ("inp", error, 0.3, 1), ("inn", error, 0.3, -1)):
        pairs[name] = " ".join(f"{time:.9g} {middle + sign * values[level] / 2:.9g}" for time, level in zip(times, levels))
    return pairs


def run_measurement(tmp_path, gains):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    parameters, block = measurement()
    values = {name: float(value[:-1]) * 1e-6 for name, value in re.findall(r"\b(start|hold)=([\d.]+u)\b", " ".join(parameters))}
    sources = [f"v{name} {name} 0 pwl({points})" for name, points in staircase(gains, values["start"], values["hold"]).items()]
    deck = ["* gain measurement of ota1_gain on ideal sources", *parameters, *sources,
            ".control", "set num_threads=1", block, ".endc", ".end"]
    (tmp_path / "gain.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert not re.search(r"(?m)^\s*Error", done.stdout), done.stdout[-2000:]
    found = re.findall(r"(?m)^gain_min_db = (\S+)$", done.stdout)
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("gains", [[1e4] + [2e4] * 5, [2e4] * 5 + [1e4], [2e4, 3e4, 1e4, 3e4, 3e4, 2e4]])
def test_gain_is_the_lowest_step_wherever_it_lies(tmp_path, gains):
    assert run_measurement(tmp_path, gains) == pytest.approx(80.0, abs=0.01)
