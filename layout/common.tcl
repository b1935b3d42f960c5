# ============================================================================
# common.tcl : drawing procedures shared by the Paucap layout scripts
# ============================================================================
# Sourced first by a cell's script. Every coordinate is in um on the kit's
# 5 nm grid. The kit's devices are placed as gencell subcells.
#
#   General:   g, rect, via, via6, label_port, gencell_warmup, place_device,
#              mos_geo and mos (a device without guard ring, with its vias)
#   Arrays:    cap_array (unit cells, tracks, top plate), driver_rows,
#              plate_driver and driver_block (drivers, taps, rails, buses);
#              cdac_fine and ccoarse_unit share every one of these
#   Rows and channels: device and place (MOS in rows), wire, stub, strap,
#              shield, tapstrip, tap_via, draw_tracks, track_ports and
#              check_and_write; latch and chain share these
#   Planned channels: defer, replay, pack_tracks and strap_x (the chain's
#              tracks are packed once every stub is known)

units microns
drc off
snap internal

# ----------------------------------------------------------------------------
# painting
# ----------------------------------------------------------------------------

# a number on the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
  box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}

# one cut of a via layer (via1 .. via4) at x y; Magic writes a 0.19 um cut
proc via {layer x y} {
  rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one TopVia2 (0.9 um cut, 0.5 um of TopMetal1 and TopMetal2 around it)
proc via6 {x y} {
  rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# a port label over a rectangle of metal
proc label_port {name layer x1 y1 x2 y2} {
  box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  label $name c $layer
  select area label
  port make
  select clear
}

# The first gencell after Magic starts lands in the generated cell itself: spend it
# on a scratch cell that is never written.
proc gencell_warmup {cell} {
  load paucap_scratch
  box values 0 0 0 0
  magic::gencell sg13g2::sg13_lv_nmos warmup w 0.3 l 0.13 nf 1
  load $cell
  box values 0 0 0 0
}

# A kit device as a subcell of $cell, its origin moved to x y.
proc place_device {cell name gen x y args} {
  load $cell
  box values 0 0 0 0
  magic::gencell $gen $name {*}$args
  load $cell
  set def [instance list celldef $name]
  load $def
  select top cell
  set cb [box values]
  select clear
  load $cell
  select cell $name
  set ib [box values]
  # the instance's origin now lies at its lower left less the cell's own
  set ox [expr {[lindex $ib 0] - [lindex $cb 0]}]
  set oy [expr {[lindex $ib 1] - [lindex $cb 1]}]
  move to [g [expr {[lindex $ib 0] + $x - $ox}]]um [g [expr {[lindex $ib 1] + $y - $oy}]]um
  select clear
  return $def
}

# ----------------------------------------------------------------------------
# MOS without guard ring, one gate contact (sg13_lv, guard 0)
# ----------------------------------------------------------------------------
# The NMOS has its gate contact on top (topc 1 botc 0) and the PMOS its own
# at the bottom (topc 0 botc 1), so both gates face the gap between the rows
# and each source runs away from the gap to its rail. Geometry of the kit's
# generator relative to the device origin, measured from its GDS: diffusion
# centred 0.095 um (0.135 um for w < 0.3) away from the gate contact;
# source and drain strips 0.26 um wide and w - 0.14 um (at least 0.16 um)
# long; gate pad 0.14 um beyond the diffusion.

# relative y of the device's features; s = 1 for NMOS, -1 for PMOS
proc mos_geo {type w} {
  set s [expr {$type eq "p" ? -1 : 1}]
  set small [expr {$w < 0.3}]
  set wq [expr {$small ? 0.3 : $w}]
  set yc [expr {($small ? -0.135 : -0.095) * $s}]
  set sh [expr {$wq / 2.0 - 0.07}]
  # gate via (centre of the widened gate pad), diffusion edges
  set gy [expr {$yc + $s * ($wq / 2.0 + 0.255)}]
  set dnear [expr {$yc + $s * $wq / 2.0}]
  set dfar [expr {$yc - $s * $wq / 2.0}]
  # far end: poly end or drain pad, whichever lies further
  set far [expr {$yc - $s * ($wq / 2.0 + 0.18)}]
  if {$w < 0.5} {
    set dpad [expr {$yc - $s * ($sh + 0.2)}]
    if {$s * $dpad < $s * $far} { set far $dpad }
  }
  set near [expr {$gy + $s * 0.145}]
  return [dict create s $s small $small wq $wq yc $yc sh $sh gy $gy \
      dnear $dnear dfar $dfar far $far near $near]
}

# Draws a device and its local metal; its source runs to yrail on metal1.
# Returns gx gy gv (gate via1 and via2 y), dx dy dv (drain via1 x, y, via2 y),
# rx (drain riser x).
# The gate's metal2 pad leads 0.42 um back over the device and the drain's
# 0.42 um towards the gap, each to a via2, so no via2 sits on a via1.
proc mos {cell name type w nf x y yrail} {
  set geo [mos_geo $type $w]
  dict with geo {}
  if {$type eq "p"} {
    set gen sg13g2::sg13_lv_pmos
    set args [list topc 0 botc 1]
  } else {
    set gen sg13g2::sg13_lv_nmos
    set args [list topc 1 botc 0]
  }
  place_device $cell $name $gen $x $y w $w l 0.13 nf $nf guard 0 {*}$args \
      viasrc 0 viadrn 0 viagate 0

  # gate: pad widened to 0.29 um for a via1, 0.18 um from the strips
  set g0 [expr {$y + $yc + $s * ($wq / 2.0 + 0.11)}]
  set g1 [expr {$y + $yc + $s * ($wq / 2.0 + 0.40)}]
  set gl [expr {$nf == 2 ? -0.385 : -0.13}]
  rect metal1 [expr {$x + $gl}] [expr {min($g0, $g1)}] [expr {$x + 0.45}] [expr {max($g0, $g1)}]
  set gx [expr {$x + 0.25}]
  set gyy [expr {$y + $gy}]
  set gv [expr {$gyy - $s * 0.42}]
  via via1 $gx $gyy
  rect metal2 [expr {$gx - 0.1}] [expr {min($gyy + $s * 0.145, $gyy - $s * 0.6)}] \
      [expr {$gx + 0.1}] [expr {max($gyy + $s * 0.145, $gyy - $s * 0.6)}]

  # strips
  if {$nf == 2} {
    set ddx -0.51
    set sx0 -0.13
    set rx -0.51
  } else {
    set ddx [expr {$small ? -0.285 : -0.255}]
    set sx0 [expr {$small ? 0.155 : 0.125}]
    set rx -0.27
  }
  set sfar [expr {$y + $yc - $s * $sh}]

  # drain: via1 at the strip's far end; a short strip grows 0.2 um that way
  if {$w < 0.5} {
    set pend [expr {$y + $yc - $s * ($sh + 0.2)}]
    set pnear [expr {$y + $yc + $s * $sh}]
    rect metal1 [expr {$x + $ddx - 0.13}] [expr {min($pend, $pnear)}] \
        [expr {$x + $ddx + 0.13}] [expr {max($pend, $pnear)}]
    set dy [expr {($pend + $pnear) / 2.0}]
  } else {
    set dy [expr {$sfar + $s * 0.145}]
  }
  set dxx [expr {$x + $ddx}]
  set rxx [expr {$x + $rx}]
  set dv [expr {$dy + $s * 0.42}]
  via via1 $dxx $dy
  if {$nf == 2} {
    via via1 [expr {$x + 0.51}] $dy
    rect metal2 [expr {$x - 0.655}] [expr {$dy - 0.1}] [expr {$x + 0.655}] [expr {$dy + 0.1}]
  }
  rect metal2 [expr {min($dxx, $rxx) - 0.1}] [expr {min($dy - $s * 0.145, $dy + $s * 0.6)}] \
      [expr {max($dxx, $rxx) + 0.1}] [expr {max($dy - $s * 0.145, $dy + $s * 0.6)}]

  # source to the rail
  rect metal1 [expr {$x + $sx0}] [expr {min($sfar + $s * 0.01, $yrail)}] \
      [expr {$x + $sx0 + 0.26}] [expr {max($sfar + $s * 0.01, $yrail)}]
  return [dict create gx $gx gy $gyy gv $gv dx $dxx dy $dy dv $dv rx $rxx]
}
# ----------------------------------------------------------------------------
# capacitor arrays
# ----------------------------------------------------------------------------
# One unit cell on a pitch of 4.72 um: a 3.22 um cap_cmim (Metal5 bottom plate
# 4.42 um, 0.3 um between plates), its top plate on a TopMetal1 stripe 2.82 um
# wide along the row, one via4 at the plate's lower right corner, a metal4
# stub across the plate 0.1 um inside its edges, and one via3 from the stub
# down to the metal3 track of its plate's net. Tracks run under the plates of
# their column, so the plates shield them from the stripes above.
#
# A 10 x 10 grid: the core 8 x 8 holds the units, the ring holds dummies with
# both plates on vss. Their TopMetal1 forms one ring, which a TopVia1 stack at
# the lower left ties to vss; no dummy loads the input node. Each row's
# stripe runs over the units from the first to the second-last column, where
# a TopVia2 takes it up to the top-plate spine on TopMetal2.

set ::pc_pitch 4.72
set ::pc_unit  3.22
set ::pc_ped   2.19
set ::pc_plate 2.21
set ::pc_tm    1.41
set ::pc_stub  -1.91
set ::pc_v4x   1.91
# metal3 track slots in a column, by net
set ::pc_slots {vss -1.8 bp5 -1.35 bp -1.35 bp4 -0.9 bp3 -0.45 bp2 0.0 bp1 0.45 bp0 0.9 bpp 1.35}

proc slot {net} { return [dict get $::pc_slots $net] }

# map: list of rows (top first), each a list of {instance plate-net top-net};
# plate-net vss marks a dummy, bpp the pedestal. Column c is centred at
# x0 + c*pitch, row r at y0 - r*pitch. ybus: dict net -> y of its metal2 bus.
# Returns a dict net -> list of x where a track meets its bus.
proc cap_array {cell map x0 y0 ybus} {
  set p $::pc_pitch
  set t $::pc_tm
  set nrow [llength $map]
  set ncol [llength [lindex $map 0]]
  set xr [expr {$x0 + ($ncol - 1) * $p}]
  set yb [expr {$y0 - ($nrow - 1) * $p}]
  array set first {}
  for {set r 0} {$r < $nrow} {incr r} {
    set yc [expr {$y0 - $r * $p}]
    for {set c 0} {$c < $ncol} {incr c} {
      lassign [lindex $map $r $c] inst net tnet
      set xc [expr {$x0 + $c * $p}]
      if {$net eq "bpp"} {
        place_device $cell $inst sg13g2::cap_cmim $xc $yc w $::pc_ped l $::pc_ped
        # the unit's plate outline
        rect metal5 [expr {$xc - $::pc_plate}] [expr {$yc - $::pc_plate}] \
            [expr {$xc + $::pc_plate}] [expr {$yc + $::pc_plate}]
      } else {
        place_device $cell $inst sg13g2::cap_cmim $xc $yc w $::pc_unit l $::pc_unit
      }
      set ys [expr {$yc + $::pc_stub}]
      rect metal4 [expr {$xc - 2.11}] [expr {$ys - 0.1}] [expr {$xc + 2.11}] [expr {$ys + 0.1}]
      via via4 [expr {$xc + $::pc_v4x}] $ys
      via via3 [expr {$xc + [slot $net]}] $ys
      if {![info exists first($net,$c)]} { set first($net,$c) $ys }
    }
    # stripes: one for each run of cells whose top plates share a net
    set c 0
    while {$c < $ncol} {
      set tnet [lindex $map $r $c 2]
      set c1 $c
      while {$c1 + 1 < $ncol && [lindex $map $r [expr {$c1 + 1}] 2] eq $tnet} { incr c1 }
      set xa [expr {$x0 + $c * $p - $t}]
      set xb [expr {$x0 + $c1 * $p + $t}]
      if {$tnet eq "top"} {
        if {$c1 != $ncol - 2} { error "row $r: a top-plate run does not end under the spine" }
      } elseif {$c != 0 && $c1 != $ncol - 1} {
        error "row $r: a vss top-plate run does not reach the ring"
      }
      rect metal6 $xa [expr {$yc - $t}] $xb [expr {$yc + $t}]
      if {$tnet eq "top"} { via6 [expr {$x0 + $c1 * $p}] $yc }
      set c [expr {$c1 + 1}]
    }
  }
  # dummy ring: left and right columns join the vss stripes
  rect metal6 [expr {$x0 - $t}] [expr {$yb - $t}] [expr {$x0 + $t}] [expr {$y0 + $t}]
  rect metal6 [expr {$xr - $t}] [expr {$yb - $t}] [expr {$xr + $t}] [expr {$y0 + $t}]
  # ... and a TopVia1 stack left of the bottom row ties them to a vss track
  set xs [expr {$x0 - 3.6}]
  rect metal6 [expr {$xs - 0.63}] [expr {$yb - $t}] [expr {$x0 - $t}] [expr {$yb + $t}]
  rect metal5 [expr {$xs - 0.31}] [expr {$yb - 1.0}] [expr {$xs + 0.31}] [expr {$yb + 0.31}]
  rect via5 [expr {$xs - 0.31}] [expr {$yb - 0.31}] [expr {$xs + 0.31}] [expr {$yb + 0.31}]
  rect metal4 [expr {$xs - 0.15}] [expr {$yb - 1.3}] [expr {$xs + 0.15}] [expr {$yb - 0.55}]
  via via4 $xs [expr {$yb - 0.7}]
  via via3 $xs [expr {$yb - 1.15}]
  set first(vss,ring) [expr {$yb - 1.15}]

  # tracks down to their bus, via2 onto it
  set tracks [dict create]
  foreach key [array names first] {
    lassign [split $key ,] net c
    if {$c eq "ring"} {
      set tx $xs
    } else {
      set tx [expr {$x0 + $c * $p + [slot $net]}]
    }
    set y [dict get $ybus $net]
    rect metal3 [expr {$tx - 0.1}] [expr {$y - 0.145}] [expr {$tx + 0.1}] [expr {$first($key) + 0.145}]
    via via2 $tx $y
    dict lappend tracks $net $tx
  }
  # top-plate spine on TopMetal2 over the second-last column
  set sx [expr {$xr - $p}]
  rect metal7 [expr {$sx - 1.2}] [expr {$yb - $t}] [expr {$sx + 1.2}] [expr {$y0 + $t}]
  label_port top metal7 [expr {$sx - 1.2}] [expr {$yb - $t}] [expr {$sx + 1.2}] [expr {$y0 + $t}]
  return $tracks
}

# ----------------------------------------------------------------------------
# plate drivers
# ----------------------------------------------------------------------------
# Each driver is two inverters: MP1/MN1 at x a, MP2/MN2 at x a2. The NMOS row
# stands on the vss rail (a substrate tap strip under metal1), the PMOS row
# hangs from the vref rail (an n-well tap strip), gates facing the gap
# between the rows. Metal3 risers: the input from the pin to MP1's gate, the
# first inverter's output from MN1's drain to MP1's drain (metal2 across the
# gap to the second gate's riser), the plate node from MN2's drain past MP2's
# drain up to its bus.
#
# drivers: list of {tag net pin wp1 wn1 wp2 wn2 nf2 a a2}
# nets: the buses, nearest the array first.

proc driver_rows {drivers nets} {
  set nfar 0.0
  set nnear -1e9
  set ndiff -1e9
  set pfar 0.0
  set pnear 1e9
  set pdiff 1e9
  foreach d $drivers {
    lassign $d tag net pin wp1 wn1 wp2 wn2 nf2
    foreach w [list $wn1 $wn2] {
      set g [mos_geo n $w]
      set nfar [expr {min($nfar, [dict get $g far])}]
      set nnear [expr {max($nnear, [dict get $g near])}]
      set ndiff [expr {max($ndiff, [dict get $g dnear])}]
    }
    foreach w [list $wp1 $wp2] {
      set g [mos_geo p $w]
      set pfar [expr {max($pfar, [dict get $g far])}]
      set pnear [expr {min($pnear, [dict get $g near])}]
      set pdiff [expr {min($pdiff, [dict get $g dnear])}]
    }
  }
  set yin 0.0
  # vss tap strip, its rail, the NMOS origins
  set ytap0 1.0
  set ytap1 [expr {$ytap0 + 0.36}]
  set yn [expr {$ytap1 + 0.4 - $nfar}]
  # PMOS origins: 1 um of gap between the gate pads, n-well 0.6 um from
  # the NMOS diffusion
  set yp [expr {max($yn + $nnear + 1.0 - $pnear, $yn + $ndiff + 0.6 + 0.5 - $pdiff)}]
  set ygap [expr {($yn + $nnear + $yp + $pnear) / 2.0}]
  set wtap0 [expr {$yp + $pfar + 0.4}]
  set wtap1 [expr {$wtap0 + 0.36}]
  set wlo [expr {$yp + $pdiff - 0.5}]
  set whi [expr {$wtap1 + 0.4}]
  set ybus [dict create]
  set y [expr {$whi + 1.0 + 0.6 * ([llength $nets] - 1)}]
  set ytop [expr {$y + 1.2}]
  foreach net $nets {
    dict set ybus $net $y
    set y [expr {$y - 0.6}]
  }
  return [dict create yin $yin ytap0 $ytap0 ytap1 $ytap1 yn $yn yp $yp ygap $ygap \
      wtap0 $wtap0 wtap1 $wtap1 wlo $wlo whi $whi ybus $ybus ytop $ytop]
}

proc plate_driver {cell tag a a2 rows yb wp1 wn1 wp2 wn2 nf2} {
  dict with rows {}
  set n1 [mos $cell MN1$tag n $wn1 1 $a  $yn $ytap1]
  set p1 [mos $cell MP1$tag p $wp1 1 $a  $yp $wtap0]
  set n2 [mos $cell MN2$tag n $wn2 $nf2 $a2 $yn $ytap1]
  set p2 [mos $cell MP2$tag p $wp2 $nf2 $a2 $yp $wtap0]

  # input
  set gx [dict get $n1 gx]
  set top [dict get $p1 gv]
  rect metal3 [expr {$gx - 0.1}] $yin [expr {$gx + 0.1}] [expr {$top + 0.145}]
  via via2 $gx [dict get $n1 gv]
  via via2 $gx $top

  # first inverter's output
  set dx [dict get $n1 rx]
  set y0 [dict get $n1 dv]
  set y1 [dict get $p1 dv]
  rect metal3 [expr {$dx - 0.1}] [expr {$y0 - 0.145}] [expr {$dx + 0.1}] [expr {$y1 + 0.145}]
  via via2 $dx $y0
  via via2 $dx $y1
  set g2 [dict get $n2 gx]
  rect metal2 [expr {$dx - 0.145}] [expr {$ygap - 0.1}] [expr {$g2 + 0.145}] [expr {$ygap + 0.1}]
  via via2 $dx $ygap
  set y0 [dict get $n2 gv]
  set y1 [dict get $p2 gv]
  rect metal3 [expr {$g2 - 0.1}] [expr {$y0 - 0.145}] [expr {$g2 + 0.1}] [expr {$y1 + 0.145}]
  via via2 $g2 $y0
  via via2 $g2 $y1
  via via2 $g2 $ygap

  # plate node
  set bx [dict get $n2 rx]
  set y0 [dict get $n2 dv]
  rect metal3 [expr {$bx - 0.1}] [expr {$y0 - 0.145}] [expr {$bx + 0.1}] [expr {$yb + 0.145}]
  via via2 $bx $y0
  via via2 $bx [dict get $p2 dv]
  via via2 $bx $yb
  return [list $gx $bx]
}

# Draws the drivers, taps, rails, well and buses, and the vss riser at xv.
# tracks: dict net -> list of x where the array's tracks meet each bus.
proc driver_block {cell drivers rows tracks xv} {
  set ybus [dict get $rows ybus]
  dict with rows {}
  set xmin 1e9
  set xmax -1e9
  set risers [dict create]
  foreach d $drivers {
    lassign $d tag net pin wp1 wn1 wp2 wn2 nf2 a a2
    lassign [plate_driver $cell $tag $a $a2 $rows [dict get $ybus $net] \
        $wp1 $wn1 $wp2 $wn2 $nf2] gx bx
    label_port $pin metal3 [expr {$gx - 0.1}] $yin [expr {$gx + 0.1}] [expr {$yin + 0.5}]
    dict lappend risers $net $bx
    set xmin [expr {min($xmin, $a - 1.0)}]
    set xmax [expr {max($xmax, $a2 + ($nf2 == 2 ? 1.3 : 1.0))}]
  }
  # substrate taps under the vss rail, n-well taps under the vref rail
  rect psd $xmin $ytap0 $xmax $ytap1
  rect psc [expr {$xmin + 0.1}] [expr {$ytap0 + 0.1}] [expr {$xmax - 0.1}] [expr {$ytap1 - 0.1}]
  set vl [expr {min($xmin, $xv - 0.5)}]
  rect metal1 $vl [expr {$ytap0 - 0.3}] $xmax $ytap1
  label_port vss metal1 $vl [expr {$ytap0 - 0.3}] $xmax $ytap1
  rect nwell [expr {$xmin - 0.4}] $wlo [expr {$xmax + 0.4}] $whi
  rect nsd $xmin $wtap0 $xmax $wtap1
  rect nsc [expr {$xmin + 0.1}] [expr {$wtap0 + 0.1}] [expr {$xmax - 0.1}] [expr {$wtap1 - 0.1}]
  rect metal1 $xmin $wtap0 $xmax [expr {$wtap1 + 0.3}]
  label_port vref metal1 $xmin $wtap0 $xmax [expr {$wtap1 + 0.3}]

  # vss riser from the rail to the vss bus
  set yv [expr {$ytap0 - 0.1}]
  via via1 $xv $yv
  rect metal2 [expr {$xv - 0.1}] [expr {$yv - 0.145}] [expr {$xv + 0.1}] [expr {$yv + 0.6}]
  via via2 $xv [expr {$yv + 0.42}]
  rect metal3 [expr {$xv - 0.1}] [expr {$yv + 0.42 - 0.145}] [expr {$xv + 0.1}] [expr {[dict get $ybus vss] + 0.145}]
  via via2 $xv [dict get $ybus vss]
  dict lappend risers vss $xv

  # buses
  dict for {net y} $ybus {
    set xs [dict get $risers $net]
    if {[dict exists $tracks $net]} { set xs [concat $xs [dict get $tracks $net]] }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$lo - 0.2}] [expr {$y - 0.15}] [expr {$hi + 0.2}] [expr {$y + 0.15}]
  }
}

# ----------------------------------------------------------------------------
# rows of devices and channels of tracks
# ----------------------------------------------------------------------------
# The MOS devices stand in rows; horizontal metal3 tracks run in channels
# beside the rows. Every terminal reaches its channel on a vertical metal2
# stub and a via2; a net in more than one channel is joined by vertical
# metal4 straps. A script that draws this way sets these globals first:
#
#   tracks  dict: channel -> list of track rows, bottom first; nets on one
#           row share it and must not overlap (NAME.k is one more track of
#           supply NAME)
#   pitch   the pitch of the track rows
#   chan0   dict: channel -> y of its first row
#   rows    dict: device row -> dict of
#             type  p or n
#             y     where the row stands
#             edge  which edge of each device lies on y: bottom or top
#             gate  which way the gate contacts face: up or down
#             bar   1: a device of several fingers keeps the kit's gate
#                   vias, and its stub leaves the kit's metal2 bar at the
#                   centre line; 0: every gate gets its own via1 (as below)
#   x, gap  the placement cursor and the space between devices in a row
#   one_track  dict: net -> channel, for a net that has one track, which
#           the stubs of every row reach (empty by default)
#
# The procedures record in span(net,channel) the x extent that each track
# must cover, and draw the tracks when every stub and strap is in.

set ::one_track [dict create]
set ::defer 0
set ::deferred {}
array set ::span {}
array set ::stubx {}
array set ::joinvias {}
array set ::term {}
array set ::cellterms {}
array set ::devbox {}

# the height of a channel
proc chan_height {chan} {
  return [expr {$::pitch * [llength [dict get $::tracks $chan]]}]
}

# the list net chan net chan ... of one net in several channels, for strap
proc chans {net cs} {
  set l {}
  foreach c $cs { lappend l $net $c }
  return $l
}

# widens a track's span to x
proc reach {net chan x} {
  global span
  if {[info exists span($net,$chan)]} {
    lassign $span($net,$chan) a b
    set span($net,$chan) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
  } else {
    set span($net,$chan) [list $x $x]
  }
}

proc track_y {net chan} {
  set i 0
  foreach row [dict get $::tracks $chan] {
    if {$net in $row} { return [expr {[dict get $::chan0 $chan] + $::pitch * $i}] }
    incr i
  }
  error "net $net has no track in $chan"
}

# Vertical metal2 from a terminal at x y to its track, and the via2 there;
# wires on both sides of a cut are 0.2 um wide and run 0.15 um past it, and
# a stub is at least 0.75 um long for the area rule. The stubs of a
# one_track net come to its track from both sides: one that comes within
# 0.6 um of another's via2 joins it on metal2 instead.
proc stub {x y net chan} {
  if {$::defer} {
    lappend ::deferred [list stub $x $y $net $chan]
    reach $net $chan $x
    return
  }
  set ty [track_y $net $chan]
  if {$ty < $y} {
    set lo [expr {min($ty - 0.15, $y - 0.6)}]
    rect metal2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] [expr {$y + 0.15}]
  } else {
    set hi [expr {max($ty + 0.15, $y + 0.6)}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $hi
  }
  if {[dict exists $::one_track $net]} {
    if {![info exists ::joinvias($net)]} { set ::joinvias($net) {} }
    foreach vx $::joinvias($net) {
      if {abs($vx - $x) < 0.6} {
        rect metal2 [expr {min($vx, $x) - 0.1}] [expr {$ty - 0.15}] [expr {max($vx, $x) + 0.1}] [expr {$ty + 0.15}]
        return
      }
    }
    lappend ::joinvias($net) $x
  }
  via via2 $x $ty
  reach $net $chan $x
  lappend ::stubx($chan) $x
}

# vertical metal4 at x through the named tracks (net chan ...), a via3 on each
proc strap {x pairs} {
  if {$::defer} {
    lappend ::deferred [list strap $x $pairs]
    foreach {net chan} $pairs { reach $net $chan $x }
    return
  }
  set ys {}
  foreach {net chan} $pairs {
    set y [track_y $net $chan]
    lappend ys $y
    via via3 $x $y
    reach $net $chan $x
  }
  set lo [tcl::mathfunc::min {*}$ys]
  set hi [tcl::mathfunc::max {*}$ys]
  rect metal4 [expr {$x - 0.1}] [expr {$lo - 0.15}] [expr {$x + 0.1}] [expr {$hi + 0.15}]
}

# A supply track shields the named nets' tracks: it spans them, 0.5 um
# beyond both ends. Their tracks lie in chan, or in from.
proc shield {supply chan nets {from ""}} {
  global span
  if {$from eq ""} { set from $chan }
  foreach n $nets {
    foreach x $span($n,$from) {
      reach $supply $chan [expr {$x - 0.5}]
      reach $supply $chan [expr {$x + 0.5}]
    }
  }
}

# a tap strip 0.44 um high from x1 to x2, with metal1 over its contact
proc tapstrip {diff cont x1 x2 y} {
  rect $diff $x1 $y $x2 [expr {$y + 0.44}]
  rect metal1 [expr {$x1 + 0.02}] [expr {$y + 0.07}] [expr {$x2 - 0.02}] [expr {$y + 0.37}]
  rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.14}] [expr {$x2 - 0.07}] [expr {$y + 0.30}]
}

# a via1 on the tap strip at y and a stub from it to the net's track
proc tap_via {x y net chan} {
  set yv [expr {$y + 0.22}]
  via via1 $x $yv
  stub $x $yv $net $chan
}

# Checks that tracks which share a row end 0.5 um apart, then draws every
# track, at least 0.9 um long for the area rule.
proc draw_tracks {} {
  global span
  dict for {c crows} $::tracks {
    foreach row $crows {
      set ends {}
      foreach n $row {
        if {[info exists span($n,$c)]} { lappend ends [concat $span($n,$c) $n] }
      }
      set ends [lsort -real -index 0 $ends]
      for {set i 1} {$i < [llength $ends]} {incr i} {
        if {[lindex $ends $i 0] - [lindex $ends [expr {$i - 1}] 1] < 0.8} {
          error "row $row in $c: [lindex $ends [expr {$i - 1}] 2] runs into [lindex $ends $i 2]"
        }
      }
    }
  }
  foreach key [array names span] {
    lassign [split $key ,] net chan
    lassign $span($key) a b
    if {$b - $a < 0.6} { set b [expr {$a + 0.6}] }
    set y [track_y $net $chan]
    rect metal3 [expr {$a - 0.15}] [expr {$y - 0.1}] [expr {$b + 0.15}] [expr {$y + 0.1}]
  }
}

# ports on metal3 at the left end of their tracks: net chan use class ...
proc track_ports {ports} {
  set n 0
  foreach {net chan use class} $ports {
    incr n
    set a [lindex $::span($net,$chan) 0]
    set y [track_y $net $chan]
    box values [g [expr {$a - 0.15}]]um [g [expr {$y - 0.1}]]um [g [expr {$a + 0.15}]]um [g [expr {$y + 0.1}]]um
    label $net c metal3
    select area label
    port make $n
    port use $use
    port class $class
    select clear
  }
}

# ---- devices in rows

# A kit MOS (sg13_lv, no guard ring) in device row $row with its left edge at
# x, mirrored left to right if flip. Records the gate's stub point in
# term(name,G), the source and drain strips in term(name,S) and term(name,D)
# (D S D ... from the left of the unmirrored device: D names the outer strips
# of two fingers), its box in devbox(name); returns the box.
proc device {name row x wf l nf {flip 0}} {
  global cell term cellterms devbox
  set r [dict get $::rows $row]
  set type [dict get $r type]
  set sgn [expr {[dict get $r gate] eq "up" ? 1 : -1}]
  set gen [expr {$type eq "p" ? "sg13g2::sg13_lv_pmos" : "sg13g2::sg13_lv_nmos"}]
  set args [expr {$sgn > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
  # the gate's own via1 sits 0.45 um out beyond its pad (or the bar joining
  # the fingers' pads): the generator's gate metal2 lands 0.12 um from a
  # single finger's strips, and 0.105 um from wide fingers' strips
  # a narrow device with a long gate: the generator's gate pad spans the
  # gate and comes 0.15 um from the source and drain pads (M1.b), from
  # l = 0.5 um on; its contact is drawn here instead, a narrow poly neck out
  # from each finger's centre, the necks of several fingers joined on metal1
  set owngate [expr {$wf < 0.3 && $l >= 0.5}]
  if {$owngate} { lset args 1 0; lset args 3 0 }
  set kitbar [expr {$nf > 1 && [dict get $r bar] && !$owngate}]
  if {$kitbar} {
    lappend args conn_gates 1
  } else {
    lappend args viagate 0
    if {$nf > 1 && !$owngate} { lappend args conn_gates 1 }
  }
  load $cell
  box position ${x}um 0
  magic::gencell $gen $name w $wf l $l nf $nf guard 0 {*}$args
  load $cell
  select cell $name
  if {$flip} { sideways }
  set ibox [box values]
  set y [dict get $r y]
  if {[dict get $r edge] eq "top"} {
    set y [expr {$y - ([lindex $ibox 3] - [lindex $ibox 1])}]
  }
  move to [g $x]um [g $y]um
  set ibox [box values]
  set dev [instance list celldef $name]
  select clear

  # terminal labels in the device's own coordinates, once for each variant
  if {![info exists cellterms($dev)]} {
    load $dev
    box values 0 0 0 0
    select top cell
    set cbox [box values]
    select clear
    set labs {}
    set p [port first]
    while {$p >= 0} {
      set lab [port $p name]
      box values 0 0 0 0
      findlabel $lab
      lappend labs $lab [lrange [box values] 0 1]
      set p [port $p next]
    }
    set cellterms($dev) [list $cbox $labs]
    load $cell
    box values 0 0 0 0
  }
  lassign $cellterms($dev) cbox labs
  lassign $ibox ix1 iy1 ix2 iy2
  lassign $cbox cx1 cy1 cx2 cy2
  set dy [expr {$iy1 - $cy1}]
  set devbox($name) $ibox
  # x of the device's own u, once placed
  set place [expr {$flip ? "$ix2 - (\$u - $cx1)" : "$ix1 + (\$u - $cx1)"}]

  # the poly ends 0.18 um past the channel; the contact stands beyond it,
  # 0.1 um further out where a metal1 bar joins several fingers' contacts
  if {$owngate && $nf == 1} {
    set cx [expr {($ix1 + $ix2) / 2.0}]
    set cy [expr {($iy1 + $iy2) / 2.0}]
    set pe [expr {$cy + $sgn * ($wf / 2.0 + 0.18)}]
    set yc [expr {$pe + $sgn * 0.145}]
    rect poly [expr {$cx - 0.15}] [expr {min($yc - 0.15, $pe - $sgn * 0.01)}] \
        [expr {$cx + 0.15}] [expr {max($yc + 0.15, $pe - $sgn * 0.01)}]
    rect metal1 [expr {$cx - 0.15}] [expr {$yc - 0.15}] [expr {$cx + 0.15}] [expr {$yc + 0.15}]
    rect pc [expr {$cx - 0.08}] [expr {$yc - 0.08}] [expr {$cx + 0.08}] [expr {$yc + 0.08}]
    set gx $cx
    set gy $yc
  }
  foreach {lab xy} $labs {
    lassign $xy u ly
    if {[string match G* $lab] && ![info exists gx]} {
      set gx [expr $place]
      set gy [expr {$ly + $dy}]
    } elseif {$lab eq "D" || $lab eq "D0"} {
      set x0 $u
      set sdy [expr {$ly + $dy}]
    } elseif {$lab eq "S" || $lab eq "S1"} {
      set xs1 $u
    }
  }
  # strip pitch: l + 0.38 um, more where narrow pads widen the strips
  set fp [expr {$xs1 - $x0}]
  if {$owngate && $nf > 1} {
    set cy [expr {($iy1 + $iy2) / 2.0}]
    set pe [expr {$cy + $sgn * ($wf / 2.0 + 0.18)}]
    set yc [expr {$pe + $sgn * 0.245}]
    set cxs {}
    for {set k 0} {$k < $nf} {incr k} {
      set u [expr {$x0 + $fp * ($k + 0.5)}]
      set cx [expr $place]
      lappend cxs $cx
      rect poly [expr {$cx - 0.15}] [expr {min($yc - 0.15, $pe - $sgn * 0.01)}] \
          [expr {$cx + 0.15}] [expr {max($yc + 0.15, $pe - $sgn * 0.01)}]
      rect pc [expr {$cx - 0.08}] [expr {$yc - 0.08}] [expr {$cx + 0.08}] [expr {$yc + 0.08}]
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$cxs] - 0.15}] [expr {$yc - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$cxs] + 0.15}] [expr {$yc + 0.15}]
    set gy $yc
  }

  # several fingers: the gate is reached at the device's centre line, so a
  # mirrored pair of devices has mirrored gate stubs
  if {$nf > 1} {
    set u [expr {$x0 + $fp * $nf / 2.0}]
    set gx [expr $place]
  }
  if {$kitbar} {
    # widen the kit's bar over the pads' ends, which would leave 0.055 um
    # notches beside the stub
    set u [expr {$x0 + $fp / 2.0}]
    set xa [expr $place]
    set u [expr {$x0 + $fp * ($nf - 0.5)}]
    set xb [expr $place]
    set ya [expr {$gy - 0.1 * $sgn}]
    set yb [expr {$gy + 0.25 * $sgn}]
    rect metal2 [expr {min($xa, $xb) - 0.1}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb) + 0.1}] [expr {max($ya, $yb)}]
    set gy [expr {$gy + 0.1 * $sgn}]
  } else {
    set vy [expr {$gy + 0.45 * $sgn}]
    rect metal1 [expr {$gx - 0.105}] [expr {min($gy, $vy - 0.15)}] \
        [expr {$gx + 0.105}] [expr {max($gy, $vy + 0.15)}]
    via via1 $gx $vy
    set gy $vy
  }
  set term($name,G) [list $gx $gy]
  set term($name,S) {}
  set term($name,D) {}
  for {set k 0} {$k <= $nf} {incr k} {
    set kind [expr {$k % 2 ? "S" : "D"}]
    set u [expr {$x0 + $fp * $k}]
    set sx [expr $place]
    lappend term($name,$kind) [list $sx $sdy]
    # a narrow device's pads are under the metal1 area rule (M1.d): carry
    # them 0.4 um from their centre away from the gate
    if {$wf < 0.45} {
      set yb [expr {$sdy - 0.4 * $sgn}]
      rect metal1 [expr {$sx - 0.13}] [expr {min($sdy, $yb)}] [expr {$sx + 0.13}] [expr {max($sdy, $yb)}]
    }
  }
  return $ibox
}

# the next device of a row, at the cursor x; moves the cursor past it
proc place {name row wf l nf {flip 0}} {
  global x gap
  set b [device $name $row $x $wf $l $nf $flip]
  set x [expr {[lindex $b 2] + $gap}]
}

# the x of a device's source and drain strips
proc strip_xs {name} {
  set xs {}
  foreach k {D S} { foreach xy $::term($name,$k) { lappend xs [lindex $xy 0] } }
  return $xs
}

# Stubs from a device's terminals: nets is a list of D, S or G and a net;
# the source and drain go to chan_sd, the gate to chan_g, a one_track net
# to its own channel.
proc wire {name chan_sd chan_g nets} {
  global term
  foreach {kind net} $nets {
    set chan [expr {$kind eq "G" ? $chan_g : $chan_sd}]
    if {[dict exists $::one_track $net]} { set chan [dict get $::one_track $net] }
    set kterm [expr {$kind eq "G" ? [list $term($name,G)] : $term($name,$kind)}]
    foreach xy $kterm {
      lassign $xy sx sy
      stub $sx $sy $net $chan
    }
  }
}

# ---- planned channels
# With defer set, stub and strap (and a script's own `later` commands) only
# record themselves and the spans they need; pack_tracks then orders each
# channel's tracks, and replay draws what was recorded.

proc later {cmd} { lappend ::deferred $cmd }

proc replay {} {
  set ::defer 0
  set cmds $::deferred
  set ::deferred {}
  foreach c $cmds { eval $c }
}

# the x of every recorded stub into chan
proc planned_xs {chan} {
  set xs {}
  foreach c $::deferred {
    if {[lindex $c 0] eq "stub" && [lindex $c 4] eq $chan} { lappend xs [lindex $c 1] }
  }
  return $xs
}

# Packs a channel's tracks into rows, bottom first: the rows in below, then
# every other net with a span in the channel, first fit in the order of the
# left ends, then the rows in above. Tracks that share a row end 1 um apart.
# A net of one of the lists in apart never runs beside a net of another,
# nor one row further (their tracks overlap by no more than 1 um there). Sets the channel
# in tracks and returns its number of rows.
proc pack_tracks {chan below above {apart {}}} {
  global span
  set fixed [concat {*}$below {*}$above]
  set nb [llength $below]
  # the group of each net named in apart
  set grp [dict create]
  set k 0
  foreach l $apart { foreach n $l { dict set grp $n $k }; incr k }
  # does net n (a to b) clash with any net of the given rows?
  set clash {{n a b rowlist} {
    upvar 1 grp grp span span chan chan
    if {![dict exists $grp $n]} { return 0 }
    foreach row $rowlist {
      foreach m $row {
        if {![dict exists $grp $m] || [dict get $grp $m] == [dict get $grp $n]} continue
        lassign $span($m,$chan) ma mb
        if {$ma < $b - 1.0 && $mb > $a + 1.0} { return 1 }
      }
    }
    return 0
  }}
  set free {}
  foreach key [array names span] {
    lassign [split $key ,] net c
    if {$c ne $chan || $net in $fixed} continue
    lassign $span($key) a b
    if {$b - $a < 0.6} { set b [expr {$a + 0.6}] }
    lappend free [list $net $a $b]
  }
  set free [lsort -real -index 1 [lsort -index 0 $free]]
  set prows {}
  set ends {}
  foreach f $free {
    lassign $f net a b
    set i 0
    foreach e $ends {
      if {$a - $e >= 1.0} {
        # the rows within two of row i, the fixed ones below included
        set all [concat $below $prows]
        set j [expr {$nb + $i}]
        set near {}
        foreach d {-2 -1 1 2} {
          if {$j + $d >= 0} { lappend near [lindex $all [expr {$j + $d}]] }
        }
        if {![apply $clash $net $a $b $near]} break
      }
      incr i
    }
    if {$i == [llength $ends]} {
      # a new row: empty ones first while the rows below it clash
      while 1 {
        set all [concat $below $prows]
        set n [llength $all]
        set near [lrange $all [expr {max(0, $n - 2)}] end]
        if {![apply $clash $net $a $b $near]} break
        lappend prows {}
        lappend ends -1e9
      }
      lappend prows [list $net]
      lappend ends $b
    } else {
      lset prows $i [concat [lindex $prows $i] [list $net]]
      lset ends $i $b
    }
  }
  set all [concat $below $prows $above]
  dict set ::tracks $chan $all
  return [llength $all]
}

# The x of a strap through the channels cs of net: the end of one of its
# spans that lengthens the others least (nearest mid on a tie), at least lo.
proc strap_x {net cs {lo -1e9}} {
  global span
  set ivs {}
  set xs {}
  foreach c $cs {
    lassign $span($net,$c) a b
    lappend ivs [list $a $b]
    lappend xs $a $b
  }
  set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
  set best {}
  foreach x [concat $xs [list $lo]] {
    if {$x < $lo} continue
    set cost 0.0
    foreach iv $ivs {
      lassign $iv a b
      if {$x < $a} { set cost [expr {$cost + $a - $x}] }
      if {$x > $b} { set cost [expr {$cost + $x - $b}] }
    }
    set key [list $cost [expr {abs($x - $mid)}] $x]
    if {$best eq "" || [lindex $key 0] < [lindex $best 0] - 1e-9 ||
        (abs([lindex $key 0] - [lindex $best 0]) < 1e-9 && [lindex $key 1] < [lindex $best 1])} {
      set best $key
    }
  }
  return [lindex $best 2]
}

# Magic's own DRC on the top cell, reported in the log, then the GDS
proc check_and_write {cell} {
  select top cell
  drc on
  drc check
  drc catchup
  set errs [drc list count total]
  puts "$cell: magic drc errors $errs"
  if {$errs > 0} {
    foreach {why boxes} [drc listall why] {
      puts "  drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
    }
  }
  gds write $cell.gds
  quit -noprompt
}
