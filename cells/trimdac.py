"""Writes trimdac.sch beside this script: five binary-weighted PMOS unit arrays, each steered by its bit."""

from pathlib import Path

UNIT_WIDTH = 0.5
UNIT_LENGTH = "10u"
DIODE_FINGERS = 17
PORTS = ["vdd", "vss", "ibias", "trim4", "trim3", "trim2", "trim1", "trim0", "outp", "outn"]
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "inv": {"A": (-40, 0), "Y": (40, 0)},
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {typed out by cells/trimdac.py, edit the script and rerun it} -300 -80 0 0 0.25 0.25 {}"]
        self.slots = 0
        self.labels = 0
        for number, name in enumerate(PORTS, 1):
            self.lines.append("C {iopin.sym} -300 %d 0 0 {name=p%d lab=%s}" % (40 * number, number, name))

    def place(self, symbol, pins, nets, note, note_offset):
        x = 200 + 320 * (self.slots % 6)
        y = 200 * (self.slots // 6)
        self.slots += 1
        self.lines.append("C {%s} %d %d 0 0 {%s}" % (symbol[0], x, y, symbol[1]))
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.labels += 1
            self.lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}"
                              % (x + dx, y + dy, self.labels, net))
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + note_offset[0], y + note_offset[1]))

    def pmos(self, name, d, g, s, width, length, fingers=1, note=None):
        attributes = ("name=%s l=%s w=%s ng=%d m=1 model=sg13_lv_pmos spiceprefix=X"
                      % (name, length, width, fingers))
        self.place(("sg13g2_pr/sg13_lv_pmos.sym", attributes), PINS["pmos"],
                   {"D": d, "G": g, "S": s, "B": "vdd"}, note, (40, 40))

    def inverter(self, name, a, y):
        attributes = "name=%s VDD=vdd VSS=vss prefix=sg13g2_ " % name
        self.place(("sg13g2_stdcells/sg13g2_inv_1.sym", attributes), PINS["inv"], {"A": a, "Y": y}, None, (0, 40))

    def wire_load(self, name, node, value):
        attributes = "name=%s model=cparasitic C=%s spiceprefix=X" % (name, value)
        self.place(("sg13g2_pr/cap_cpara.sym", attributes), PINS["cap"], {"c0": node, "c1": "vss"}, None, (20, 40))


sheet = Sheet()
sheet.pmos("MD", "ibias", "ibias", "vdd", "%gu" % (UNIT_WIDTH * DIODE_FINGERS), UNIT_LENGTH, DIODE_FINGERS,
           "%d unit fingers, so the LSB (2 units) is 2/%d of ibias, about 1.7 mV at 0 C, so that mismatch leaves 23 mV of range each way"
           % (DIODE_FINGERS, DIODE_FINGERS))
for bit in range(5):
    units = 2 ** (bit + 1)
    sheet.pmos("MU%d" % bit, "s%d" % bit, "ibias", "vdd", "%gu" % (UNIT_WIDTH * units), UNIT_LENGTH, units,
               ("unit finger %gu x %s, long and narrow: low gm/I for matching and flicker" % (UNIT_WIDTH, UNIT_LENGTH))
               if bit == 0 else "%d units" % units)
    sheet.inverter("XI%d" % bit, "trim%d" % bit, "trim%db" % bit)
    sheet.pmos("MP%d" % bit, "outp", "trim%db" % bit, "s%d" % bit, "1u", "0.5u",
               note="to outp when the bit is 1" if bit == 0 else None)
    sheet.pmos("MN%d" % bit, "outn", "trim%d" % bit, "s%d" % bit, "1u", "0.5u",
               note="L = 0.5 um keeps the off switch leakage far below 0.3 LSB" if bit == 0 else None)
    sheet.wire_load("CP%d" % bit, "s%d" % bit, "2f")

(Path(__file__).resolve().parent / "trimdac.sch").write_text("\n".join(sheet.lines) + "\n")
