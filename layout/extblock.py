# magic leaves EXTBlock (111/0) out of an rppd, so it is added over the
# resistor's pSD before DRC and LVS read the GDS
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = pya.Region(cell.begin_shapes_rec(psd))
        cell.shapes(extblock).insert(region.bbox())
layout.write(gds)
