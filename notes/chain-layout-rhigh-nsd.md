# Chain layout: rhigh without nSD

## Failure
RL is the chain's first rhigh resistor. Magic's GDS of it held poly, SalBlock, pSD and the
resistor marker, and no nSD (7/0).

## Cause
Magic's GDS output has no nSD rule that fires on the kit's rhigh cell. The kit's deck, and Magic
when it reads the GDS back for extraction, take a poly resistor for rhigh only under both pSD
and nSD; without nSD it is read as rppd (`ihp-sg13g2-cifin.tech`: `xres` needs NSD, `pres`
needs its absence), which LVS would match against no rhigh of the schematic.

## Fix
After Magic, `make` runs `tools/gds_rhigh_nsd.py` (KLayout), which copies each rhigh cell's pSD
to nSD; a GDS without rhigh is left as it is. EXTBlock comes from the cell's
MASKHINTS_EXTBLOCK, as for the rppd snakes. LVS matches RL's twenty legs to the schematic's
rhigh and the kit's deck passes them.
