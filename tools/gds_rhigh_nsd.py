# ============================================================================
# gds_rhigh_nsd.py : nSD over every rhigh resistor of a GDS that Magic wrote
# ============================================================================
# Run by make after Magic: klayout -zz -r tools/gds_rhigh_nsd.py -rd gds=FILE
# Magic writes the kit's rhigh without its nSD (7/0). The kit's deck, and
# Magic when it reads the GDS back, take a resistor for rhigh only where its
# poly lies under both pSD and nSD (without nSD it reads as rppd), so each
# rhigh cell gets nSD over its own pSD. A GDS without rhigh is left as it is.
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(pya.Region(cell.shapes(psd)))
        count += 1
if count:
    layout.write(gds)
print(f"gds_rhigh_nsd: nSD added to {count} rhigh cell(s) of {gds}")
