# ============================================================================
# cdac_fine.tcl : 6-bit fine array with pedestal, dummies and plate drivers
# ============================================================================
# Writes cdac_fine.gds in the current folder. Ports: vref vss top b5 .. b0
# ped. Floorplan, bottom to top: input pins, the seven drivers (bits 5 .. 0,
# pedestal), the plate buses, then the 10 x 10 grid of unit cells that
# ccoarse_unit uses too (common.tcl). Common centroid as in the schematic:
# a 4 x 4 quadrant holds 8, 4, 2 and 1 units of bits 5 to 2, mirrored about
# both axes; the four centre cells hold bit 1 twice, bit 0 and the pedestal.

source [file join [file dirname [info script]] common.tcl]

set cell cdac_fine
gencell_warmup $cell
load $cell

# ---- placement, top row first (ring of dummies UD0 .. UD35)
set names {
  {UD0  UD1   UD2   UD3   UD4   UD5   UD6   UD7   UD8   UD9 }
  {UD10 U5_0  U4_0  U5_1  U4_1  U4_2  U5_2  U4_3  U5_3  UD11}
  {UD12 U4_4  U5_4  U3_0  U5_5  U5_6  U3_1  U5_7  U4_5  UD13}
  {UD14 U5_8  U3_2  U5_9  U4_6  U4_7  U5_10 U3_3  U5_11 UD15}
  {UD16 U5_12 U5_13 U2_0  U1_0  U0_0  U2_1  U5_14 U5_15 UD17}
  {UD18 U5_16 U5_17 U2_2  UP    U1_1  U2_3  U5_18 U5_19 UD19}
  {UD20 U5_20 U3_4  U5_21 U4_8  U4_9  U5_22 U3_5  U5_23 UD21}
  {UD22 U4_10 U5_24 U3_6  U5_25 U5_26 U3_7  U5_27 U4_11 UD23}
  {UD24 U5_28 U4_12 U5_29 U4_13 U4_14 U5_30 U4_15 U5_31 UD25}
  {UD26 UD27  UD28  UD29  UD30  UD31  UD32  UD33  UD34  UD35}
}
set map {}
set count [dict create]
for {set r 0} {$r < 10} {incr r} {
  set row {}
  for {set c 0} {$c < 10} {incr c} {
    set n [lindex $names $r $c]
    if {[string match UD* $n]} {
      lappend row [list $n vss vss]
    } elseif {$n eq "UP"} {
      lappend row [list $n bpp top]
    } else {
      set b [string index $n 1]
      lappend row [list $n bp$b top]
      dict incr count $b
    }
  }
  lappend map $row
}
foreach b {5 4 3 2 1 0} {
  if {[dict get $count $b] != (1 << $b)} { error "bit $b has [dict get $count $b] units" }
}

# ---- drivers: {tag net pin wp1 wn1 wp2 wn2 nf2}, sizes as in the schematic
set sizes {
  {_5 bp5 b5  0.6 0.3  2.0 1.0 1}
  {_4 bp4 b4  0.3 0.15 1.0 0.5 1}
  {_3 bp3 b3  0.3 0.15 0.6 0.3 1}
  {_2 bp2 b2  0.3 0.15 0.3 0.15 1}
  {_1 bp1 b1  0.3 0.15 0.3 0.15 1}
  {_0 bp0 b0  0.3 0.15 0.3 0.15 1}
  {_P bpp ped 0.3 0.15 0.3 0.15 1}
}
# driver i's plate riser in the gap right of column i + 1
set p $::pc_pitch
set x0 6.0
set drivers {}
set i 0
foreach s $sizes {
  set a2 [expr {$x0 + ($i + 1.5) * $p + 0.27}]
  lappend drivers [concat $s [list [expr {$a2 - 2.36}] $a2]]
  incr i
}
set rows [driver_rows $drivers {vss bp5 bp4 bp3 bp2 bp1 bp0 bpp}]
set y9 [expr {[dict get $rows ytop] + $::pc_plate}]
set y0 [expr {$y9 + 9 * $p}]

set tracks [cap_array $cell $map $x0 $y0 [dict get $rows ybus]]
driver_block $cell $drivers $rows $tracks [expr {$x0 + 0.5 * $p}]

# ---- write
select top cell
gds write $cell.gds
quit -noprompt
