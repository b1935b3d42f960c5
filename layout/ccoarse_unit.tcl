# ============================================================================
# ccoarse_unit.tcl : one coarse unit, 62 unit capacitors on one plate
# ============================================================================
# Writes ccoarse_unit.gds in the current folder. Ports: vref vss top in.
# Floorplan, bottom to top: input pin, driver (NMOS row on the vss rail, PMOS
# row under the vref rail), the bp and vss buses, then the 10 x 10 grid of
# unit cells that cdac_fine uses too (common.tcl). The core 8 x 8 holds the
# 62 units and, at its two left-hand corners, two dummies, so the core's
# edge has the same 32 sides of unit against dummy as cdac_fine's.

source [file join [file dirname [info script]] common.tcl]

set cell ccoarse_unit
gencell_warmup $cell
load $cell

# ---- map: {instance plate-net top-net}, top row first
set map {}
set u 0
set d 0
for {set r 0} {$r < 10} {incr r} {
  set row {}
  for {set c 0} {$c < 10} {incr c} {
    set ring [expr {$r == 0 || $r == 9 || $c == 0 || $c == 9}]
    set corner [expr {$c == 1 && ($r == 1 || $r == 8)}]
    if {$ring || $corner} {
      lappend row [list UD$d vss vss]
      incr d
    } else {
      lappend row [list U$u bp top]
      incr u
    }
  }
  lappend map $row
}
if {$u != 62} { error "$u units placed, not 62" }

# ---- driver: 0.6/0.3 um input inverter, 2 x 2 um / 2 x 1 um output
set p $::pc_pitch
set x0 6.0
set r [expr {$x0 + 4.5 * $p}]
set a2 [expr {$r + 0.51}]
set a [expr {$a2 - 2.6}]
set drivers [list [list "" bp in 0.6 0.3 2.0 1.0 2 $a $a2]]
set rows [driver_rows $drivers {bp vss}]
set y9 [expr {[dict get $rows ytop] + $::pc_plate}]
set y0 [expr {$y9 + 9 * $p}]

set tracks [cap_array $cell $map $x0 $y0 [dict get $rows ybus]]
driver_block $cell $drivers $rows $tracks [expr {$x0 + 0.5 * $p}]

# ---- write
select top cell
gds write $cell.gds
quit -noprompt
