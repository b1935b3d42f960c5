# ============================================================================
# chain.tcl : amplifier chain layout, written to chain.gds
# ============================================================================
# Floorplan, bottom to top:
#   RISO and RREF, snakes of horizontal legs
#   c3  NMOS source and drain tracks (metal3)
#   substrate tap strip
#   NMOS row, gate contacts up
#   c2n NMOS gate tracks
#   vx between two vss shields, then vgp
#   c2p PMOS gate tracks
#   PMOS row, gate contacts down, one n-well for each bulk net
#   n-well tap strips
#   c1  PMOS source and drain tracks
#   RL, the bias and hold MIM capacitors, RSH
# CCP stands left of it all: vx and vgp leave it on short stacks at its right
# edge, straight onto their tracks, and I1 is the first stage of the rows,
# next to CCP and I2. Every terminal reaches its channel on a vertical metal2
# stub and a via2; nets in more than one channel are joined by vertical metal4
# straps. The stubs and straps are recorded first and each channel's tracks
# packed from them (pack_tracks), so the track order follows the devices.
# The rows, channels, stubs and straps are common.tcl's.

source [file join [file dirname [info script]] common.tcl]

set cell chain

# ---- Channels
# Rows of tracks each channel holds once packed; the script stops if the
# packing needs another number. Fixed rows: vss at the foot of c3 with vgp's
# short track beside it; vss.1 on top of c2n, then vx, vss.2 and vgp at the
# foot of c2p, so vx runs between two vss shields; vdda on top of c1. NAME.k
# is one more track of supply NAME.

set pitch 0.48
set nrows [dict create c3 11 c2n 9 c2p 9 c1 16]
set fixed [dict create \
  c3  {{{vss} {vgp}} {}} \
  c2n {{} {vss.1}} \
  c2p {{{vx} {vss.2} {vgp}} {}} \
  c1  {{} {vdda}}]
set tracks [dict create]
dict for {c n} $nrows {
  lassign [dict get $fixed $c] below above
  set free [expr {$n - [llength $below] - [llength $above]}]
  dict set tracks $c [concat $below [lrepeat $free {}] $above]
}
# vx has one track, at the foot of the PMOS gate channel
set one_track [dict create vx c2p]

# ---- Rows and channels, bottom to top
# The NMOS row is 9.3 um high for MNCR's single 8 um finger.

set c3_0     1.00
set ptap_y   [expr {$c3_0 + [chan_height c3] + 0.30}]
set nrow_top [expr {$ptap_y + 0.44 + 9.30}]
set c2n_0    [expr {$nrow_top + 0.80}]
set c2p_0    [expr {$c2n_0 + [chan_height c2n]}]
set prow_y   [expr {$c2p_0 + [chan_height c2p] + 0.50}]
set ntap_y   [expr {$prow_y + 5.00}]
set c1_0     [expr {$ntap_y + 1.20}]
set cap_y    [expr {$c1_0 + [chan_height c1] + 3.00}]
set chan0 [dict create c3 $c3_0 c2n $c2n_0 c2p $c2p_0 c1 $c1_0]

# The PMOS row stands on its lower edge, the NMOS row hangs from its top;
# both face their gates to the channels between them. Every gate gets its
# own via1.
set rows [dict create \
  p [dict create type p y $prow_y   edge bottom gate down bar 0] \
  n [dict create type n y $nrow_top edge top    gate up   bar 0]]
set gap 0.30
gencell_warmup $cell
set defer 1

# ---- CCP, left of the rows
# Its top plate (vx) comes down through a TopMetal1 tab and a TopVia1 stack
# onto vx's track; its bottom plate (vgp) reaches the vgp tracks of c2p (MP1's
# gates) and c3 (MSW2) through Metal5 tabs, each 0.7 um above its track.

load $cell
box position 0 0
magic::gencell sg13g2::cap_cmim CCP w 52 l 52 wmax 52 lmax 52
load $cell
select cell CCP
set ib [box values]
set cch [expr {[lindex $ib 3] - [lindex $ib 1]}]
move to 1.0um [g [expr {$c2p_0 - $cch / 2.0}]]um
set ccp [box values]
select clear
set X [lindex $ccp 2]
puts "chain: CCP at $ccp"
# vgp, bottom plate: c2p's track (fixed row) now, c3's once packed
proc vgp_tab {x ty} {
  set yv [expr {$ty + 0.7}]
  rect metal5 [expr {$x - 2.0}] [expr {$yv - 0.31}] [expr {$x + 0.31}] [expr {$yv + 0.31}]
  via via4 $x $yv
  rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
  via via3 $x $ty
}
set xgp [expr {$X + 1.0}]
vgp_tab $xgp [track_y vgp c2p]
reach vgp c2p $xgp
later "vgp_tab $xgp \[track_y vgp c3\]"
reach vgp c3 $xgp
# vx, top plate
set xvx [expr {$X + 3.4}]
set ty [track_y vx c2p]
set ys [expr {$ty + 1.2}]
rect metal6 [expr {$X - 1.5}] [expr {$ys - 1.0}] [expr {$xvx + 1.0}] [expr {$ys + 1.0}]
rect metal5 [expr {$xvx - 0.31}] [expr {$ys - 1.0}] [expr {$xvx + 0.31}] [expr {$ys + 0.31}]
rect via5 [expr {$xvx - 0.31}] [expr {$ys - 0.31}] [expr {$xvx + 0.31}] [expr {$ys + 0.31}]
via via4 $xvx [expr {$ys - 0.7}]
rect metal4 [expr {$xvx - 0.15}] [expr {$ty - 0.15}] [expr {$xvx + 0.15}] [expr {$ys - 0.55}]
via via3 $xvx $ty
reach vx c2p $xvx
set blocked [list $xgp $xvx]

# ---- PMOS row: one n-well island for each bulk net
# Islands are 2.4 um apart (NW.b1, 1.8 um between wells of different nets);
# each starts with 1.2 um for its tap strip's via. I1 and I2-I5 come first,
# the cascode last in each well, next to the following stage's input. MH1
# stands beside MF's own a1 island, MRA beside the ar island of the replicas.
# Sizes: wf (finger width), l, nf, as in the schematic's w/ng.

set x0 [expr {$X + 5.0}]
set wells {}
set x [expr {$x0 + 1.2}]
proc well_begin {net} {
  global x well_x well_net
  set well_x [expr {$x - 1.2}]
  set well_net $net
}
proc well_end {} {
  global x gap wells well_x well_net
  set x2 [expr {$x - $gap + 0.6}]
  lappend wells [list $well_net $well_x $x2]
  set x [expr {$x2 + 2.4 + 1.2}]
}

well_begin a1
place MP1  p 4    0.5  8
place MPC1 p 4    0.3  4
well_end
well_begin a2
place MP2  p 4    0.5  1
place MSP2 p 4    0.5  1
place MPC2 p 1.5  0.2  1
well_end
well_begin a3
place MP3  p 2    0.5  1
place MSP3 p 2    0.5  3
place MPC3 p 0.38 0.2  1
well_end
well_begin a4
place MP4  p 2    0.5  1
place MSP4 p 2    0.5  3
place MPC4 p 0.38 0.2  1
well_end
well_begin a5
place MP5  p 2    0.5  1
place MSP5 p 2    0.5  3
place MPC5 p 0.38 0.2  1
well_end
well_begin vdda
place MH2  p 4    1    5
place MH3  p 4    1    1
place MH4  p 4    1    1
place MH5  p 4    1    1
place MRL  p 4    1    1
place MH1  p 4    1    24
well_end
well_begin a1
place MF   p 4    1    8
well_end
well_begin ar
place MFR  p 4    1    1
place MPR  p 4    0.5  1
place MBC1 p 0.7  2    1
well_end
well_begin vdda
place MRA  p 4    1    7
place MRC  p 4    1    1
place MRB  p 4    1    1
place MRP1 p 4    1    1
place MRP2 p 4    1    1
place MBP  p 0.5  1    1
place MOF  p 0.3  0.13 1
place MXP1 p 0.15 1    1
place MXP2 p 0.6  0.13 1
place MHP1 p 0.15 1    1
place MHP2 p 0.6  0.13 1
place MSWP1 p 0.3 0.13 1
place MSWP2 p 0.3 0.13 1
place MSU  p 0.15 20   1
well_end
set prow_end $x

# ---- NMOS row
# Under its PMOS: MSW2 next to CCP, then I1's MN1 (vx) and cascode, I2-I5;
# MNL under MRL; the follower's MIF, MS, MCC under MH1; the hold switches
# under MF; the replicas' sinks under their island; the reference last.

proc under {name} {
  global x
  set x [expr {max($x, [lindex $::devbox($name) 0])}]
}
set x [expr {$x0 + 1.2}]
place MSW2 n 0.3  0.13 1
place MN1  n 0.25 0.9  3
under MPC1
place MNC1 n 4    1    4
under MP2
place MN2  n 0.25 0.9  1
place MSN2 n 0.25 0.9  1
under MPC2
place MNC2 n 2    1    1
under MP3
place MN3  n 0.15 0.2  1
place MSN3 n 0.15 0.2  3
under MPC3
place MNC3 n 0.5  1    1
under MP4
place MN4  n 0.15 0.2  1
place MSN4 n 0.15 0.2  3
under MPC4
place MNC4 n 0.5  1    1
under MP5
place MN5  n 0.15 0.2  1
place MSN5 n 0.15 0.2  3
under MPC5
place MNC5 n 0.5  1    1
under MRL
place MNL  n 0.5  1    1
under MH1
place MIF  n 0.5  2    8
place MS   n 2    0.5  1
place MCC  n 5    5    1
under MF
place MSW3 n 0.3  0.13 1
place MSW1 n 0.3  0.13 1
under MFR
place MIFR n 0.5  2    1
place MIPR n 0.5  2    1
place MIC1 n 0.5  2    1
place MKP1 n 5    5    1
place MDF  n 0.5  2    1
place MNCR n 8    1    1
place MNR  n 0.2  0.6  1
place MDCN n 0.4  7    1
place MXN1 n 0.5  0.13 1
place MXN2 n 0.3  0.13 1
place MHN1 n 0.5  0.13 1
place MHN2 n 0.3  0.13 1
place MROF n 0.3  0.13 1
place MSE  n 0.3  0.13 1
place MSK  n 0.3  1    1
place MSS  n 5    0.5  2
place MRN1 n 5    0.5  2
place MRN2 n 5    0.5  16
place MDP  n 0.5  0.5  1
place MKP  n 5    5    1
set nrow_end $x

# ---- Device wiring: D, S and G nets
# D names the outer strips of a two-finger device, S the shared middle one.

set pmos {
  MP1  {D p1   S a1   G vgp}
  MPC1 {D i1o  S p1   G vcp1}
  MP2  {D p2   S a2   G i1o}
  MSP2 {D s2   S a2   G s2}
  MPC2 {D o2   S p2   G vcp}
  MP3  {D p3   S a3   G o2}
  MSP3 {D s3   S a3   G s3}
  MPC3 {D o3   S p3   G vcp}
  MP4  {D p4   S a4   G o3}
  MSP4 {D s4   S a4   G s4}
  MPC4 {D out4 S p4   G vcp}
  MP5  {D p5   S a5   G out4}
  MSP5 {D s5   S a5   G s5}
  MPC5 {D out5 S p5   G vcp}
  MH2  {D a2   S vdda G vbp}
  MH3  {D a3   S vdda G vbp}
  MH4  {D a4   S vdda G vbp}
  MH5  {D a5   S vdda G vbp}
  MRL  {D sl   S vdda G vbr}
  MH1  {D a1   S vdda G vbr}
  MF   {D x    S a1   G vfg}
  MFR  {D fr   S ar   G fr}
  MPR  {D pr   S ar   G pr}
  MBC1 {D vcp1 S ar   G vcp1}
  MRA  {D ar   S vdda G vbr}
  MRC  {D vcn1 S vdda G vbr}
  MRB  {D vbf  S vdda G vbr}
  MRP1 {D vbr  S vdda G vbr}
  MRP2 {D ng   S vdda G vbr}
  MBP  {D vcp  S vdda G vbr}
  MOF  {D vbr  S vdda G ena}
  MXP1 {D enb  S vdda G en}
  MXP2 {D ena  S vdda G enb}
  MHP1 {D bhb  S vdda G bh}
  MHP2 {D bha  S vdda G bhb}
  MSWP1 {D fr  S vfg  G bhb}
  MSWP2 {D pr  S vgp  G bhb}
  MSU  {D sx   S vdda G vss}
}
foreach {name nets} $pmos { wire $name c1 c2p $nets }

set nmos {
  MSW2 {D pr   S vgp  G bha}
  MN1  {D n1   S vss  G vx}
  MNC1 {D n1   S i1o  G vcn1}
  MN2  {D n2   S vss  G i1o}
  MSN2 {D s2   S vss  G s2}
  MNC2 {D o2   S n2   G s2}
  MN3  {D n3   S vss  G o2}
  MSN3 {D s3   S vss  G s3}
  MNC3 {D o3   S n3   G s3}
  MN4  {D n4   S vss  G o3}
  MSN4 {D s4   S vss  G s4}
  MNC4 {D out4 S n4   G s4}
  MN5  {D n5   S vss  G out4}
  MSN5 {D s5   S vss  G s5}
  MNC5 {D out5 S n5   G s5}
  MNL  {D sl   S vss  G sl}
  MIF  {D x    S vss  G vbfh}
  MS   {D a1   S vss  G x}
  MCC  {D vss  S vss  G x}
  MSW3 {D vbf  S vbfh G bha}
  MSW1 {D fr   S vfg  G bha}
  MIFR {D fr   S vss  G vbf}
  MIPR {D pr   S vss  G vbf}
  MIC1 {D vcp1 S vss  G vbf}
  MKP1 {D vss  S vss  G vcp1}
  MDF  {D vbf  S vss  G vbf}
  MNCR {D sr   S nr   G vcn1}
  MNR  {D nr   S vss  G sr}
  MDCN {D vcn1 S vss  G vcn1}
  MXN1 {D enb  S vss  G en}
  MXN2 {D ena  S vss  G enb}
  MHN1 {D bhb  S vss  G bh}
  MHN2 {D bha  S vss  G bhb}
  MROF {D ng   S vss  G enb}
  MSE  {D se   S vss  G ena}
  MSK  {D vbr  S se   G sx}
  MSS  {D sx   S vss  G ng}
  MRN1 {D ng   S vss  G ng}
  MRN2 {D vbr  S ns   G ng}
  MDP  {D vcp  S vss  G vcp}
  MKP  {D vss  S vss  G vcp}
}
foreach {name nets} $nmos { wire $name c3 c2n $nets }

# ---- Taps
# n-wells: each island's devices, its tap strip and the via at its left end

foreach w $wells {
  lassign $w net x1 x2
  rect nwell $x1 [expr {$prow_y - 0.3}] $x2 [expr {$ntap_y + 0.84}]
  tapstrip nsd nsc [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $ntap_y
  tap_via [expr {$x1 + 0.8}] $ntap_y $net c1
}

# substrate taps under the NMOS row, vias at least 8 um apart where no NMOS
# source or drain stub runs within 0.5 um
set tx1 [expr {$x0 + 0.4}]
set tx2 [expr {$nrow_end + 0.5}]
tapstrip psd psc $tx1 $tx2 $ptap_y
set sdx {}
foreach {name nets} $nmos { lappend sdx {*}[strip_xs $name] }
set lastv -1e9
for {set xv [expr {$tx1 + 0.4}]} {$xv < $tx2 - 0.4} {set xv [expr {$xv + 0.1}]} {
  if {$xv - $lastv < 8.0} continue
  set ok 1
  foreach sx $sdx { if {abs($sx - $xv) < 0.5} { set ok 0; break } }
  if {!$ok} continue
  tap_via $xv $ptap_y vss c3
  set lastv $xv
}

# ---- Resistors: kit legs in series, joined by metal1
# In the kit's rppd and rhigh models l is one leg, and each bend adds
# 2 weff / 1.85 + 0.18 um to the length (0.727 um for rppd at 0.5 um, whose
# weff is w + 6 nm; 0.677 um for rhigh, weff w - 40 nm). Each snake's legs
# are drawn that much longer, shared over them, so the extracted legs add up
# to the schematic's length; their extra heads add 0.6 % to RREF, 0.3 % to
# RISO, 1.2 % to RSH and 0.5 % to RL (ngspice, typ).
set rpitch 1.50
set hints {}

# a leg of generator gen, length l, centred at xc yc, vertical or not
proc leg {name gen l xc yc vertical} {
  global cell
  load $cell
  box position 0 0
  magic::gencell $gen $name w 0.5 l $l bar 0 guard 0
  load $cell
  select cell $name
  if {!$vertical} { clockwise 90 }
  set ib [box values]
  set wx [expr {[lindex $ib 2] - [lindex $ib 0]}]
  set wy [expr {[lindex $ib 3] - [lindex $ib 1]}]
  move to [g [expr {$xc - $wx / 2.0}]]um [g [expr {$yc - $wy / 2.0}]]um
  select clear
}

# x of a terminal drop: from x up, the first place 0.5 um clear of busy and
# of every x in also, each shifted by the offsets in offs
proc clear_x {x busy offs} {
  set ok 0
  while {!$ok} {
    set ok 1
    foreach bx $busy {
      foreach o $offs {
        if {abs($bx - ($x + $o)) < 0.5} { set ok 0; break }
      }
      if {!$ok} break
    }
    if {!$ok} { set x [expr {$x + 0.05}] }
  }
  return $x
}

# Vertical legs standing on ybot, from xl rightwards, n even: both ends at
# the bottom, dropping to their tracks in chan. Returns the EXTBlock box.
proc snake_v {tag gen n l a b xl ybot chan} {
  global rpitch
  set xl [clear_x $xl [planned_xs $chan] [list 0 [expr {$rpitch * ($n - 1)}]]]
  set yc [expr {$ybot + $l / 2.0 + 0.43}]
  set ytop [expr {$yc + $l / 2.0 + 0.24}]
  set ybt [expr {$yc - $l / 2.0 - 0.24}]
  for {set k 0} {$k < $n} {incr k} {
    set xc [expr {$xl + $rpitch * $k}]
    leg ${tag}_$k $gen $l $xc $yc 1
    # metal1 jumpers: tops join k to k+1 for even k, bottoms for odd k
    if {$k + 1 < $n} {
      set yj [expr {$k % 2 ? $ybt : $ytop}]
      rect metal1 [expr {$xc - 0.23}] [expr {$yj - 0.145}] [expr {$xc + $rpitch + 0.23}] [expr {$yj + 0.145}]
    }
    # the generator's terminal metal2 is under the area rule (M2.d)
    foreach yt [list $ytop $ybt] {
      rect metal2 [expr {$xc - 0.18}] [expr {$yt - 0.25}] [expr {$xc + 0.18}] [expr {$yt + 0.25}]
    }
  }
  set xr [expr {$xl + $rpitch * ($n - 1)}]
  stub $xl $ybt $a $chan
  stub $xr $ybt $b $chan
  return [list [expr {$xl - 0.5}] [expr {$ybot - 0.25}] [expr {$xr + 0.5}] [expr {$ybot + $l + 1.11}]]
}

# Horizontal legs hanging from y0 downwards, n even: both ends on the left.
# The first leg's end rises straight to its track in chan, the last one's
# 1 um further left, clear of the other legs' pads.
proc snake_h {tag gen n l a b x0 y0 chan} {
  global rpitch
  set xl [clear_x [expr {$x0 + 1.2}] [planned_xs $chan] {0 -1.0}]
  set xc [expr {$xl + $l / 2.0 + 0.24}]
  set xr [expr {$xc + $l / 2.0 + 0.24}]
  for {set k 0} {$k < $n} {incr k} {
    set yc [expr {$y0 - $rpitch * $k}]
    leg ${tag}_$k $gen $l $xc $yc 0
    # metal1 jumpers: right ends join k to k+1 for even k, left ends for odd k
    if {$k + 1 < $n} {
      set xj [expr {$k % 2 ? $xl : $xr}]
      rect metal1 [expr {$xj - 0.145}] [expr {$yc - $rpitch - 0.23}] [expr {$xj + 0.145}] [expr {$yc + 0.23}]
    }
    foreach xt [list $xl $xr] {
      rect metal2 [expr {$xt - 0.25}] [expr {$yc - 0.18}] [expr {$xt + 0.25}] [expr {$yc + 0.18}]
    }
  }
  stub $xl $y0 $a $chan
  set yn [expr {$y0 - $rpitch * ($n - 1)}]
  set xd [expr {$xl - 1.0}]
  rect metal1 [expr {$xd - 0.15}] [expr {$yn - 0.145}] [expr {$xl + 0.1}] [expr {$yn + 0.145}]
  via via1 $xd $yn
  stub $xd $yn $b $chan
  return [list [expr {$xc - $l / 2.0 - 0.68}] [expr {$yn - 0.5}] \
      [expr {$xc + $l / 2.0 + 0.68}] [expr {$y0 + 0.5}]]
}

# Under c3: RREF under the reference (ns) at the row's right end, RISO left
# of it. RREF: l = 36 um, b = 3, four legs of 36.545 um; RISO: l = 80 um,
# b = 11, twelve legs of 80.665 um.
set ry0 [expr {$c3_0 - 1.2}]
set xref [expr {$nrow_end - 40.0}]
lappend hints {*}[snake_h RREF sg13g2::rppd 4 36.545 ns vss $xref $ry0 c3]
lappend hints {*}[snake_h RISO sg13g2::rppd 12 80.665 vbr vbp [expr {$xref - 86.0}] $ry0 c3]

# ---- Cap row above c1: RL, the MIM capacitors, RSH
# RL stands over I1 and I2, so i1o's drop is short: rhigh, l = 18 um,
# b = 19, twenty legs of 18.645 um. RSH over the replicas: rppd, l = 20 um,
# b = 9, ten legs of 20.655 um.

set rbot [expr {$cap_y - 1.5}]
set rl [snake_v RL sg13g2::rhigh 20 18.645 i1o sl [expr {$x0 + 1.0}] $rbot c1]
lappend hints {*}$rl
set capx [expr {[lindex $rl 2] + 2.5}]

# A MIM capacitor, 25 x 25 um, lower left at x or further right: its top
# plate (tnet) comes down through a TopMetal1 tab and a TopVia1 stack 6 um
# left of its centre, its bottom plate (bnet) through a Metal5 tab 6 um
# right of it, each onto its track in c1. The TopMetal1 tab runs 0.42 um
# past its cut.
proc mim {name x tnet bnet {side 25}} {
  global cell cap_y capx
  set x [expr {max($x, $capx)}]
  load $cell
  box position 0 0
  magic::gencell sg13g2::cap_cmim $name w $side l $side wmax $side lmax $side
  load $cell
  select cell $name
  move to [g $x]um [g $cap_y]um
  set ib [box values]
  select clear
  lassign $ib x1 y1 x2 y2
  set xc [expr {($x1 + $x2) / 2.0}]
  set xs [expr {$xc - 6.0}]
  set ys [expr {$y1 - 1.5}]
  rect metal6 [expr {$xs - 1.0}] [expr {$ys - 0.73}] [expr {$xs + 1.0}] [expr {$y1 + 1.5}]
  rect metal5 [expr {$xs - 0.31}] [expr {$ys - 1.0}] [expr {$xs + 0.31}] [expr {$ys + 0.31}]
  rect via5 [expr {$xs - 0.31}] [expr {$ys - 0.31}] [expr {$xs + 0.31}] [expr {$ys + 0.31}]
  via via4 $xs [expr {$ys - 0.7}]
  later [list drop $xs [expr {$ys - 0.55}] $tnet]
  set xb [expr {$xc + 6.0}]
  set yb [expr {$y1 - 1.5}]
  rect metal5 [expr {$xb - 0.5}] [expr {$yb - 0.3}] [expr {$xb + 0.5}] [expr {$y1 + 0.5}]
  via via4 $xb $yb
  later [list drop $xb [expr {$yb + 0.15}] $bnet]
  reach $tnet c1 $xs
  reach $bnet c1 $xb
  lappend ::blocked $xs $xb
  set capx [expr {$x2 + 2.5}]
  return $ib
}
# metal4 from y down to the net's track in c1, a via3 there
proc drop {x y net} {
  set ty [track_y $net c1]
  rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] $y
  via via3 $x $ty
}
# CB1 and CB hold the bias (vbr, vbp) against vdda; CH3 (vbfh) and CH1 (vfg),
# the sampled gates, stand over their switches MSW3 and MSW1
mim CB1 0 vbr vdda
mim CB  0 vbp vdda
mim CH3 [expr {[lindex $devbox(MSW3) 0] - 18.5}] vbfh vss 52
mim CH1 0 vfg vss 40
lappend hints {*}[snake_v RSH sg13g2::rppd 10 20.655 ar sr [expr {$capx + 0.5}] $rbot c1]

# ---- vx between vss shields, each 0.5 um longer at both ends (the left
# end 1.5 um, past vx's stack), vss straps at both ends

reach vx c2p [lindex $term(MN1,G) 0]
shield vss.2 c2p vx
shield vss.1 c2n vx c2p
reach vss.2 c2p [expr {$xvx - 1.5}]
reach vss.1 c2n [expr {$xvx - 1.5}]
lassign $span(vss.2,c2p) lo hi
foreach xs [list [expr {$lo + 0.3}] [expr {$hi - 0.2}]] {
  strap $xs {vss c3 vss.1 c2n vss.2 c2p}
  lappend blocked $xs
}

# ---- Straps between channels
# Each net in more than one channel gets one strap, where it lengthens the
# tracks least. I1's output rises beyond the end of vx and its shields, not
# across them. The other vss tracks join c3's.

set want {}
set nets {}
foreach key [array names span] { lappend nets [lindex [split $key ,] 0] }
foreach net [lsort -unique $nets] {
  if {$net in {vdda vss vss.1 vss.2 vx vgp}} continue
  set cs {}
  foreach c {c1 c2p c2n c3} {
    if {[info exists span($net,$c)]} { lappend cs $c }
  }
  if {[llength $cs] < 2} continue
  set lo -1e9
  if {$net eq "i1o"} { set lo [expr {$hi + 1.5}] }
  lappend want [list $net [strap_x $net $cs $lo] $cs]
}
# vgp's c2p and c3 tracks meet on CCP's stack; its PMOS switch's c1 track
# joins c2p by a strap
if {[info exists span(vgp,c1)]} {
  lappend want [list vgp [strap_x vgp {c1 c2p}] {c1 c2p}]
}
foreach c {c2p c1} {
  if {[info exists span(vss,$c)]} {
    lappend want [list vss [strap_x vss [list c3 $c]] [list c3 $c]]
  }
}

# straps 0.6 um apart at least, and clear of the drops and vss straps
set want [lsort -real -index 1 $want]
set last -1e9
foreach w $want {
  lassign $w net sx cs
  set sx [expr {max($sx, $last + 0.6)}]
  set moved 1
  while {$moved} {
    set moved 0
    foreach b $blocked {
      if {abs($sx - $b) < 0.6} { set sx [expr {$b + 0.61}]; set moved 1 }
    }
  }
  set last $sx
  strap [g $sx] [chans $net $cs]
}

# ---- Tracks packed, then everything drawn

# The enable and bias-hold logic nets swing rail to rail: none runs beside a
# bias, hold or I1 track (bha beside vcn1 over the rows' length coupled 25 fF)
set apart {
  {en ena enb bh bhb bha}
  {vcn1 vcp1 vcp vbr vbp vbf vfg vbfh fr pr sr nr ar x a1 vgp i1o p1 n1 ng sl}
}
set bad {}
dict for {c n} $nrows {
  lassign [dict get $fixed $c] below above
  set got [pack_tracks $c $below $above $apart]
  puts "chain: channel $c [dict get $tracks $c]"
  if {$got != $n} { lappend bad "$c $got" }
}
if {$bad ne ""} { error "channels pack into other numbers of rows than nrows: $bad" }
replay
draw_tracks
track_ports {
  vdda c1 power inout  vss c3 ground inout  en c2n signal input
  bh c2n signal input  vx c2p signal input  i1o c3 signal output
  out4 c3 signal output  out5 c3 signal output
}

# ---- Checks and output
# EXTBlock over every snake (Magic writes none); nSD over RL is added to the
# GDS after Magic (tools/gds_rhigh_nsd.py)

property MASKHINTS_EXTBLOCK [join [lmap v $hints {g $v}] " "]
select top cell
puts "chain: bbox [box values]"
check_and_write $cell
