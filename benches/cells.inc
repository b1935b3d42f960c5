* ============================================================================
* cells.inc : leaf netlists, for runs outside the sign-off tool
* ============================================================================
* The sign-off tool drops these definitions and simulates its own copies of
* the listed cells, schematic or extracted.
.include $ROOT/build/xschem/excdrv.spice
.include $ROOT/build/xschem/azsw.spice
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/latch.spice
.include $ROOT/build/xschem/cdac_fine.spice
.include $ROOT/build/xschem/ccoarse_unit.spice
