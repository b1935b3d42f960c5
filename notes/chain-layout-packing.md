# Chain layout: packed channels

The redrawn chain records every stub and strap first (`defer` in `layout/common.tcl`), packs
each channel's tracks from the spans they need (`pack_tracks`, first fit by left end, with the
shields, vx, vgp and the supplies in fixed rows) and then draws them (`replay`).

## Failures
1. The first run of the packed script never ended.
2. A run that stopped on a Tcl error left `make` content: the previous `chain.gds` stood in the
   build folder, and `make` only checks that the GDS is there.
3. The first clean extraction coupled bha, the hold switches' gate, 25.0 fF to vcn1, the gate of
   I1's NMOS cascode, which Magic gave 54 fF in all: bha falls rail to rail when the hold opens.

## Causes
1. The loop that keeps straps 0.6 um from the blocked x (MIM drops, vss straps) moved a strap to
   `b + 0.6`, which in floating point is still less than 0.6 um from `b`, and moved it again
   forever.
2. Magic exits 0 after an error in its script.
3. First fit put bha and vcn1 in neighbouring rows of c2n, both running most of the row's length
   (MSW2 stands next to CCP, MNC1 next to MN1, and both nets reach the bias at the right end).

## Fixes
1. A strap moves to `b + 0.61`.
2. The layout rule removes the GDS before Magic runs. The script also stops if a channel packs
   into another number of rows than `nrows`, which sets the channels' heights before the
   devices are placed.
3. `pack_tracks` takes groups of nets that never run side by side, nor one row apart: the
   enable and hold logic nets (en, ena, enb, bh, bhb, bha) against the bias, hold and I1 nets.
   Next rows alone left 7.5 fF through the empty row between them; with two rows' distance
   bha couples 4.6 fF to vcn1, and the spacing rows cost c2n four rows and c3 one.
