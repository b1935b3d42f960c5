# Chain layout: packed channels

The redrawn chain records every stub and strap first (`defer` in `layout/common.tcl`), packs
each channel's tracks from the spans they need (`pack_tracks`, first fit by left end, with the
shields, vx, vgp and the supplies in fixed rows) and then draws them (`replay`).

## Failures
1. The first run of the packed script never ended.
2. A run that stopped on a Tcl error left `make` content: the previous `chain.gds` stood in the
   build folder, and `make` only checks that the GDS is there.

## Causes
1. The loop that keeps straps 0.6 um from the blocked x (MIM drops, vss straps) moved a strap to
   `b + 0.6`, which in floating point is still less than 0.6 um from `b`, and moved it again
   forever.
2. Magic exits 0 after an error in its script.

## Fixes
1. A strap moves to `b + 0.61`.
2. The layout rule removes the GDS before Magic runs. The script also stops if a channel packs
   into another number of rows than `nrows`, which sets the channels' heights before the
   devices are placed.
