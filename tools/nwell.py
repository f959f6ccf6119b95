"""N-wells of a GDS on the IHP SG13G2 kit, with their nets and their junction capacitance to the substrate."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# NWell to substrate, the ddnwpsub diode of $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib: cj of
# doutcaparea_mod, cjsw of doutcaparea_mod and of doutcapcorner_mod at xd = 0, and that corner diode's fixed
# pj of 14.4. These are the zero-bias values, which bound the capacitance of a reverse-biased well from above.
AREA_CAPACITANCE = 70.13e-18          # F/um2
PERIMETER_CAPACITANCE = 471.3008e-18  # F/um
CORNER_CAPACITANCE = 389.8354e-18 * 14.4

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONDUCTORS = [("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0)),
              ("via3", (49, 0)), ("metal4", (50, 0)), ("via4", (66, 0)), ("metal5", (67, 0)),
              ("topvia1", (125, 0)), ("topmetal1", (126, 0))]
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67, "topmetal1": 126}
LABEL_PURPOSES = (0, 2, 25)
SUPPLIES = {"vdd"}


class WellError(Exception):
    pass


@dataclass
class Well:
    net: str
    area: float       # um2
    perimeter: float  # um

    @property
    def capacitance(self):
        return AREA_CAPACITANCE * self.area + PERIMETER_CAPACITANCE * self.perimeter + CORNER_CAPACITANCE


def load(path):
    if not Path(path).is_file():
        raise WellError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WellError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def top_labels(layout, top):
    """Texts of the top cell on each metal, copied to layers of their own before the layout is flattened."""
    labels = {}
    for metal, number in METALS.items():
        target = layout.layer()
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                top.shapes(target).insert(shape.text)
        labels[metal] = target
    return labels


def wells(path):
    """Every n-well of the GDS with the net that its taps and wiring reach."""
    layout, top = load(path)
    labels = top_labels(layout, top)
    top.flatten(-1, True)

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(pair, name):
        index = layout.find_layer(*pair)
        return extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)

    nwell = layer(NWELL, "nwell")
    activ = layer(ACTIV, "activ")
    psd = layer(PSD, "psd")
    tap = activ.and_(nwell) - psd
    extractor.register(tap, "tap")
    contact = layer(CONT, "cont")
    conductors = [layer(pair, name) for name, pair in CONDUCTORS]

    extractor.connect(nwell)
    extractor.connect(tap)
    extractor.connect(nwell, tap)
    extractor.connect(tap, contact)
    extractor.connect(contact, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(lower)
        extractor.connect(upper)
        extractor.connect(lower, upper)
    for name, _ in CONDUCTORS:
        if name in labels:
            text = extractor.make_text_layer(labels[name], f"{name}_label")
            extractor.connect(conductors[[entry[0] for entry in CONDUCTORS].index(name)], text)
    extractor.extract_netlist()

    found = []
    dbu = layout.dbu
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise WellError(f"{path}: no circuit for {top.name}")
    for net in circuit.each_net():
        shapes = extractor.shapes_of_net(net, nwell, True)
        if shapes.is_empty():
            continue
        shapes.merge()
        name = net.name
        for polygon in shapes.each():
            where = polygon.bbox().center()
            if not name:
                raise WellError(f"{path}: the n-well at ({where.x * dbu:.2f}, {where.y * dbu:.2f}) reaches no label")
            if "," in name:
                raise WellError(f"{path}: the n-well at ({where.x * dbu:.2f}, {where.y * dbu:.2f}) joins nets {name}")
            found.append(Well(name, polygon.area() * dbu * dbu, polygon.perimeter() * dbu))
    if not found:
        raise WellError(f"{path}: no n-well")
    return sorted(found, key=lambda well: (well.net, -well.area))


def capacitor_lines(found, ports, instance="xota"):
    """Capacitor lines for the wells on inner nets; a well on a port other than a supply is an error."""
    lines = []
    totals = {}
    for well in found:
        if well.net in SUPPLIES:
            continue
        if well.net in ports:
            raise WellError(f"a well sits on port {well.net}, whose capacitance the level above cannot see here")
        totals[well.net] = totals.get(well.net, 0.0) + well.capacitance
    for net, farads in sorted(totals.items()):
        lines.append(f"cwell_{net} {instance}.{net} 0 {farads * 1e15:.4g}f")
    return lines


def subcircuit_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WellError(f"{path}: {error}") from None
    words = []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt ") and line.split()[1] == name:
            words = line.split()[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            break
    if not words:
        raise WellError(f"{path}: no subcircuit {name}")
    return set(words)


def main():
    parser = argparse.ArgumentParser(description="list the n-wells of a GDS with net, area, perimeter and capacitance")
    parser.add_argument("gds")
    parser.add_argument("--schematic", help="SPICE netlist whose subcircuit gives the ports")
    parser.add_argument("--cell", default="ota1")
    parser.add_argument("--spice", help="write the wells on inner nets as capacitor lines to this file")
    arguments = parser.parse_args()
    try:
        found = wells(arguments.gds)
        print(f"{'net':<12}{'area um2':>12}{'perimeter um':>14}{'C fF':>9}")
        for well in found:
            print(f"{well.net:<12}{well.area:12.2f}{well.perimeter:14.2f}{well.capacitance * 1e15:9.2f}")
        if arguments.spice:
            if not arguments.schematic:
                raise WellError("--spice needs --schematic for the ports")
            lines = capacitor_lines(found, subcircuit_ports(arguments.schematic, arguments.cell))
            text = f"* n-well junctions of {arguments.cell}, which its extraction leaves out\n" + "\n".join(lines) + "\n"
            Path(arguments.spice).write_text(text)
            print(f"{arguments.spice}: {len(lines)} wells on inner nets")
    except WellError as error:
        print(f"nwell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
