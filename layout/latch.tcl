# ============================================================================
# latch.tcl : StrongARM latch layout, written to latch.gds
# ============================================================================
# Floorplan, bottom to top:
#   c4  NMOS gate tracks (metal3)
#   NMOS row, gate contacts down
#   substrate tap strip
#   c3  NMOS source and drain tracks
#   c2  PMOS source and drain tracks
#   n-well tap strip
#   PMOS row, gate contacts up
#   c1  PMOS gate tracks
# Every terminal reaches its channel on a vertical metal2 stub and a via2.
# Nets in more than one channel are joined by vertical metal4 straps. The
# core (input pair, tail, cross-coupled pairs, resets, dummies) is mirrored
# about the tail's centre line.

set cell latch
units microns
drc off
snap internal

# ---- Tracks
# Each channel is a list of rows, bottom first; nets on one row must not
# overlap. outa/outb, p/q and inp/inn run side by side between supply tracks
# (NAME.k is one more track of supply NAME), so each side of the latch sees
# the same neighbours; of two twins, the farther one's stubs cross only its
# twin's track. A clock track beside one input alone kicks it by tens of mV.

set tracks [dict create \
  c4 {{clk rstb} {clkb setb} {vss.1 cmp} outb outa {vss.2 cmpb}} \
  c3 {vss setb {clkb rstb} {vss.1 ns1} {outb ns2} {outa cmp} {vss.3 cmpb} q p vss.2} \
  c2 {{vdda.1 cmp} {p cmpb} {q rstb} vdda.3 outa outb vdda.2 tail clkb setb vdda} \
  c1 {clkb {clk vdda.1 rstb} inp {vdda.2 setb} inn {vdda.3 cmp} outb outa {vdda.4 cmpb}}]

# ---- Rows

set pitch  0.48
set c4_0   0.60
set nrow_y [expr {$c4_0 + $pitch * [llength [dict get $tracks c4]] + 0.70}]
set ptap_y [expr {$nrow_y + 1.70}]
set c3_0   [expr {$ptap_y + 0.90}]
set c2_0   [expr {$c3_0 + $pitch * [llength [dict get $tracks c3]] + 0.40}]
set ntap_y [expr {$c2_0 + $pitch * [llength [dict get $tracks c2]] + 0.50}]
set prow_y [expr {$ntap_y + 1.00}]
set c1_0   [expr {$prow_y + 3.20}]

# ---- Painting

proc rect {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# one cut; the wires on both sides are 0.2 um wide and run 0.15 um past it
proc via {layer x y} {
  rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal3 track spans, as min and max x for each track and channel
array set span {}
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
  global tracks pitch c1_0 c2_0 c3_0 c4_0
  set i 0
  foreach row [dict get $tracks $chan] {
    if {$net in $row} { return [expr {[set ${chan}_0] + $pitch * $i}] }
    incr i
  }
  error "net $net has no track in $chan"
}

# vertical metal2 from a terminal to its track, and the via2 there
# (0.15 um past both cuts, and at least 0.75 um long for the area rule)
proc stub {x y net chan} {
  set ty [track_y $net $chan]
  if {$ty < $y} {
    set lo [expr {min($ty - 0.15, $y - 0.6)}]
    rect metal2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] [expr {$y + 0.15}]
  } else {
    set hi [expr {max($ty + 0.15, $y + 0.6)}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $hi
  }
  via via2 $x $ty
  reach $net $chan $x
}

# vertical metal4 through the named tracks, with a via3 on each
proc strap {x pairs} {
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

# ---- Devices

# the first gencell of a session lands in the generated cell itself: spend
# it on a scratch cell that is never written
load scratch
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos warmup w 0.3 l 0.13 nf 1
load $cell
box values 0 0 0 0

array set term {}
array set cellterms {}

# place a device with its lower left corner at x y, mirrored left to right
# if flip; record its gate and its source and drain strips
proc device {name type x y wf nf {flip 0}} {
  global cell term cellterms
  if {$type eq "p"} {
    set args [list topc 1 botc 0]
    set gen sg13g2::sg13_lv_pmos
  } else {
    set args [list topc 0 botc 1]
    set gen sg13g2::sg13_lv_nmos
  }
  # a single finger gets its gate via1 out beyond the pad: at 0.5 um the
  # generator's gate via lands 0.12 um from the drain's metal2
  if {$nf > 1} { lappend args conn_gates 1 } else { lappend args viagate 0 }
  load $cell
  box position $x $y
  magic::gencell $gen $name w $wf l 0.13 nf $nf {*}$args
  load $cell
  select cell $name
  if {$flip} { sideways }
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

  # strips alternate D S D ... at 0.51 um; the last one carries no label
  foreach {lab xy} $labs {
    lassign $xy lx ly
    set py [expr {$ly + $dy}]
    if {[string match G* $lab] && ![info exists gx]} {
      set gx $lx
      set gy $py
    } elseif {$lab eq "D" || $lab eq "D0"} {
      set x0 $lx
      set sdy $py
    }
  }
  set place [expr {$flip ? "$ix2 - (\$u - $cx1)" : "$ix1 + (\$u - $cx1)"}]

  # several fingers: the gate bar is reached at the device's centre line,
  # so a mirrored pair of devices has mirrored gate stubs
  set u [expr {$nf > 1 ? $x0 + 0.255 * $nf : $gx}]
  set gx [expr $place]
  if {$nf > 1} {
    # widen the gate bar over the pads' ends, which would leave 0.055 um
    # notches beside the stub
    set u [expr {$x0 + 0.255}]
    set xa [expr $place]
    set u [expr {$x0 + 0.51 * $nf - 0.255}]
    set xb [expr $place]
    set sgn [expr {$type eq "p" ? 1 : -1}]
    set ya [expr {$gy - 0.1 * $sgn}]
    set yb [expr {$gy + 0.25 * $sgn}]
    rect metal2 [expr {min($xa, $xb) - 0.1}] [expr {min($ya, $yb)}] \
      [expr {max($xa, $xb) + 0.1}] [expr {max($ya, $yb)}]
    set gy [expr {$gy + 0.1 * $sgn}]
  }
  if {$nf == 1} {
    set vy [expr {$gy + ($type eq "p" ? 0.45 : -0.45)}]
    rect metal1 [expr {$gx - 0.105}] [expr {min($gy, $vy - 0.15)}] \
      [expr {$gx + 0.105}] [expr {max($gy, $vy + 0.15)}]
    via via1 $gx $vy
    set gy $vy
  }
  set term($name,G) [list $gx $gy]
  for {set k 0} {$k <= $nf} {incr k} {
    set u [expr {$x0 + 0.51 * $k}]
    set kind [expr {$k % 2 ? "S" : "D"}]
    lappend term($name,$kind) [list [expr $place] $sdy]
  }
  return $ibox
}

# row placement, left to right
set gap 0.30
proc place {name type wf nf {flip 0}} {
  global x gap prow_y nrow_y
  set y [expr {$type eq "p" ? $prow_y : $nrow_y}]
  set b [device $name $type $x $y $wf $nf $flip]
  set x [expr {[lindex $b 2] + $gap}]
}

# ---- PMOS row: clock inverter, core, output inverters and SR latch

set x 2.40
place MPC p 2 1
set x [expr {$x + 4.00}]
set xcl $x
place MPA  p 1.5 1
place MD1  p 2 2
place MP3  p 2 1
place MPTa p 2 2
place MP1a p 2 2
place MP2a p 2 2
set xt $x
place MPTb p 2 2
set xc [expr {($xt + $x - $gap) / 2.0}]
place MP2b p 2 2 1
place MP1b p 2 2 1
place MPTc p 2 2 1
place MP4  p 2 1 1
place MD2  p 2 2 1
place MPB  p 1.5 1 1
set xcr [expr {$x - $gap}]
set x [expr {$xcr + 3.00}]
place MS1 p 0.5 1
place MS2 p 0.5 1
place MS5 p 0.5 1
place MS6 p 0.5 1
set xend $x

# ---- NMOS row: core mirrored about xc, the rest under its partners

proc mid {name} {
  global term
  set xs {}
  foreach k {D S} { foreach xy $term($name,$k) { lappend xs [lindex $xy 0] } }
  return [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}
proc under {name wf nf xm {flip 0}} {
  global x
  set x [expr {$xm - 0.405}]
  place $name n $wf $nf $flip
}
under MNC 1 1 [mid MPC]
foreach {left right d} {MR1 MR2 1.3 MN3 MN4 3.1 MR3 MR4 4.9} {
  set w [expr {[string match MN* $left] ? 1 : 0.5}]
  under $left  $w 1 [expr {$xc - $d}]
  under $right $w 1 [expr {$xc + $d}] 1
}
under MNA 0.5 1 [mid MPA]
under MNB 0.5 1 [expr {2 * $xc - [mid MPA]}] 1
foreach {n p} {MS3 MS1 MS4 MS2 MS7 MS5 MS8 MS6} {
  under $n 0.5 1 [mid $p]
}

# ---- Device wiring: D, S and G nets
# The pair's units put tail on their outer strips, so p and q each sit
# between their own unit's tail strips and neither faces the tail device.

proc wire {name chan_sd chan_g nets} {
  global term
  foreach {kind net} $nets {
    if {$kind eq "G"} {
      lassign $term($name,G) gx gy
      stub $gx $gy $net $chan_g
    } else {
      foreach xy $term($name,$kind) {
        lassign $xy sx sy
        stub $sx $sy $net $chan_sd
      }
    }
  }
}
foreach {name nets} {
  MPC  {D clkb S vdda G clk}
  MD1  {D clkb S clkb G inp}
  MP3  {D outa S p    G outb}
  MP1a {D tail S p    G inp}
  MP2a {D tail S q    G inn}
  MPTa {D tail S vdda G clkb}
  MPTb {D tail S vdda G clkb}
  MPTc {D tail S vdda G clkb}
  MP2b {D tail S q    G inn}
  MP1b {D tail S p    G inp}
  MP4  {D outb S q    G outa}
  MD2  {D clkb S clkb G inn}
  MPA  {D setb S vdda G outb}
  MPB  {D rstb S vdda G outa}
  MS1  {D cmp  S vdda G setb}
  MS2  {D cmp  S vdda G cmpb}
  MS5  {D cmpb S vdda G rstb}
  MS6  {D cmpb S vdda G cmp}
} {
  wire $name c2 c1 $nets
}
foreach {name nets} {
  MNC  {D clkb S vss  G clk}
  MR3  {D outa S vss  G clkb}
  MN3  {D outa S vss  G outb}
  MR1  {D p    S vss  G clkb}
  MR2  {D q    S vss  G clkb}
  MN4  {D outb S vss  G outa}
  MR4  {D outb S vss  G clkb}
  MNA  {D setb S vss  G outb}
  MNB  {D rstb S vss  G outa}
  MS3  {D cmp  S ns1  G setb}
  MS4  {D ns1  S vss  G cmpb}
  MS7  {D cmpb S ns2  G rstb}
  MS8  {D ns2  S vss  G cmp}
} {
  wire $name c3 c4 $nets
}

# inp's gate stubs run on, unconnected, to inn's track, so both inputs carry
# the same metal2 and cross each other's track alike
set top [expr {[track_y inn c1] + 0.15}]
foreach name {MD1 MP1a MP1b} {
  lassign $term($name,G) gx gy
  rect metal2 [expr {$gx - 0.1}] [track_y inp c1] [expr {$gx + 0.1}] $top
}

# ---- Straps between channels

set all {c1 c2 c3 c4}
proc chans {net cs} { set l {}; foreach c $cs { lappend l $net $c }; return $l }
strap [expr {[mid MPC] - 1.2}] [chans clk {c1 c4}]
strap [expr {[mid MPC] + 1.2}] [chans clkb $all]
foreach {net d} {outa 2.2 p 1.6} {
  set twin [expr {$net eq "p" ? "q" : "outb"}]
  set cs [expr {$net eq "p" ? {c2 c3} : $all}]
  strap [expr {$xc - $d}] [chans $net $cs]
  strap [expr {$xc + $d}] [chans $twin $cs]
}
strap [expr {$xcr + 1.8}] [chans rstb $all]
strap [expr {$xcr + 2.4}] [chans setb $all]
strap [expr {$xend + 0.6}] [chans cmp $all]
strap [expr {$xend + 1.2}] [chans cmpb $all]

# The pair sits about a common centroid, so a side's units are not each
# other's mirror images: inp and inn (and p and q) get the same span, and so
# equal wire.
foreach {a b} {p q inp inn} {
  foreach c $all {
    if {[info exists span($a,$c)] && [info exists span($b,$c)]} {
      set lo [expr {min([lindex $span($a,$c) 0], [lindex $span($b,$c) 0])}]
      set hi [expr {max([lindex $span($a,$c) 1], [lindex $span($b,$c) 1])}]
      set span($a,$c) [list $lo $hi]
      set span($b,$c) [list $lo $hi]
    }
  }
}

# clkb's gate and drain tracks reach as far right as left, so that the input
# and output stubs of both sides cross them alike
foreach c {c1 c2} {
  lassign $span(clkb,$c) lo hi
  set span(clkb,$c) [list [expr {min($lo, 2 * $xc - $hi)}] [expr {max($hi, 2 * $xc - $lo)}]]
}

# ---- Taps and supply tracks

set tx1 0.20
set tx2 [expr {$xend + 3.4}]
proc tapstrip {diff cont y} {
  global tx1 tx2
  rect $diff $tx1 $y $tx2 [expr {$y + 0.44}]
  rect metal1 [expr {$tx1 + 0.02}] [expr {$y + 0.07}] [expr {$tx2 - 0.02}] [expr {$y + 0.37}]
  rect $cont [expr {$tx1 + 0.07}] [expr {$y + 0.14}] [expr {$tx2 - 0.07}] [expr {$y + 0.30}]
}
tapstrip nsd nsc $ntap_y
tapstrip psd psc $ptap_y
rect nwell [expr {$tx1 - 0.4}] [expr {$ntap_y - 0.4}] [expr {$tx2 + 0.4}] [expr {$prow_y + 2.9}]

# shields span the tracks between them, 0.5 um beyond
proc shield {supply chan nets} {
  global span
  foreach n $nets {
    foreach x $span($n,$chan) {
      reach $supply $chan [expr {$x - 0.5}]
      reach $supply $chan [expr {$x + 0.5}]
    }
  }
}
shield vdda.1 c1 {inp inn}
shield vdda.2 c1 {inp inn}
shield vdda.3 c1 {inp inn outa outb}
shield vdda.4 c1 {outa outb}
foreach k {1 2 3} {
  shield vdda.$k c2 {outa outb p q}
  shield vss.$k c3 {outa outb p q}
}
shield vss.1 c4 {outa outb}
shield vss.2 c4 {outa outb}

# the tap strips' vias at both ends, the shields' straps at the core's ends
foreach x [list 0.80 [expr {$tx2 - 0.4}]] {
  via via1 $x [expr {$ntap_y + 0.22}]
  stub $x [expr {$ntap_y + 0.22}] vdda c2
  via via1 $x [expr {$ptap_y + 0.22}]
  stub $x [expr {$ptap_y + 0.22}] vss c3
}
foreach {x d} [list [expr {$xcl - 1.2}] 0.6 [expr {$xcr + 0.6}] 0.6] {
  strap $x {vdda c2 vdda.1 c2 vdda.2 c2 vdda.3 c2 vdda.1 c1 vdda.2 c1 vdda.3 c1 vdda.4 c1}
  strap [expr {$x + $d}] {vss c3 vss.1 c3 vss.2 c3 vss.3 c3 vss.1 c4 vss.2 c4}
}

# ---- Metal3 tracks

# tracks that share a row must end 0.5 um apart
foreach c $all {
  foreach row [dict get $tracks $c] {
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

# ---- Ports on metal3, at the left end of their tracks

set n 0
foreach {net chan use class} {
  vdda c2 power inout  vss c3 ground inout  clk c1 signal input
  inp c1 signal input  inn c1 signal input  cmp c4 signal output
} {
  incr n
  set a [lindex $span($net,$chan) 0]
  set y [track_y $net $chan]
  box values [expr {$a - 0.15}]um [expr {$y - 0.1}]um [expr {$a + 0.15}]um [expr {$y + 0.1}]um
  label $net c metal3
  port make $n
  port use $use
  port class $class
}

# ---- Checks and output

select top cell
drc on
drc check
drc catchup
set errs [drc list count total]
puts "latch: magic drc errors $errs"
if {$errs > 0} {
  foreach {why boxes} [drc listall why] {
    puts "  drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
  }
}
gds write $cell.gds
quit -noprompt
