# magic leaves EXTBlock (111/0) out of rppd and rhigh, and nSD (7/0) out of
# rhigh, so both are added over the resistor's pSD before DRC and LVS read
# the GDS, as the kit's own rhigh cell draws them
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith(("rppd", "rhigh")):
        continue
    region = pya.Region(cell.begin_shapes_rec(psd))
    if region.is_empty():
        raise RuntimeError(f"{cell.name} has no pSD")
    cell.shapes(extblock).insert(region.bbox())
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(region)
layout.write(gds)
