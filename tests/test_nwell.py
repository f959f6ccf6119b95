import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import nwell  # noqa: E402

SCRIPT = Path(nwell.__file__)


def well_on_net(cell, layout, left, net):
    """A 10 um by 6 um n-well with an n+ tap, a contact and Metal1 up to a label."""
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left + x1, y1, left + x2, y2))

    box((31, 0), 0, 0, 10, 6)
    box((1, 0), 1, 1, 3, 2)
    box((6, 0), 1.92, 1.42, 2.08, 1.58)
    box((8, 0), 1, 1, 5, 2)
    # p+ diffusion with its own contact and metal stays off the well's net
    box((1, 0), 6, 3, 8, 5)
    box((14, 0), 5.8, 2.8, 8.2, 5.2)
    box((6, 0), 6.92, 3.92, 7.08, 4.08)
    box((8, 0), 6, 3, 9, 5)
    if net:
        cell.shapes(layout.layer(8, 25)).insert(db.DText(net, left + 4, 1.5))
        cell.shapes(layout.layer(8, 25)).insert(db.DText("drain", left + 8, 4))


def write(path, nets):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for k, net in enumerate(nets):
        well_on_net(cell, layout, 20 * k, net)
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_well_reads_back_net_area_perimeter_and_capacitance(tmp_path):
    found = nwell.wells(write(tmp_path / "one.gds", ["vbias"]))
    assert len(found) == 1
    well = found[0]
    assert well.net == "vbias"
    assert well.area == pytest.approx(60.0)
    assert well.perimeter == pytest.approx(32.0)
    expected = 70.13e-18 * 60 + 471.3008e-18 * 32 + 389.8354e-18 * 14.4
    assert well.capacitance == pytest.approx(expected)


def test_spice_lines_for_inner_nets_only(tmp_path):
    gds = write(tmp_path / "two.gds", ["vbias", "vdd"])
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt ota1 vdd vss inp\n+ outp\n.ends\n")
    spice = tmp_path / "wells.spice"
    result = run(gds, "--schematic", schematic, "--spice", spice)
    assert result.returncode == 0, result.stderr
    lines = [line for line in spice.read_text().splitlines() if not line.startswith("*")]
    assert lines == [f"cwell_vbias xota.vbias 0 {nwell.Well('vbias', 60, 32).capacitance * 1e15:.4g}f"]


def test_well_on_a_signal_port_fails(tmp_path):
    gds = write(tmp_path / "port.gds", ["outp"])
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt ota1 vdd vss outp\n.ends\n")
    result = run(gds, "--schematic", schematic, "--spice", tmp_path / "wells.spice")
    assert result.returncode == 1
    assert "port outp" in result.stderr


def test_well_without_label_fails(tmp_path):
    result = run(write(tmp_path / "floating.gds", ["vbias", None]))
    assert result.returncode == 1
    assert "reaches no label" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 1
    assert result.stderr.startswith("nwell: ")


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 1 and "no such file" in result.stderr
