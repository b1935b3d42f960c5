# Chain layout: gate metal2 of wide multi-finger devices

## Failure
The first drawn chain (`layout/chain.tcl`) had 728 metal2 spacing errors (M2.b) in Magic's DRC
and 139 in the kit's deck, all along the gate side of the multi-finger devices (MH1, MP1,
MRN2 and the rest).

## Cause
With `conn_gates 1` the generator joins the gates with a metal2 bar on its gate vias. For a
finger of 4 um and more its source and drain metal2 strips run to 0.105 um from that bar (at
2 um and l = 0.13 um, as in the latch, the gap is 0.21 um), so every strip under the bar breaks
M2.b.

## Fix
Every device is generated with `viagate 0`. The script carries the gate's metal1 (the pad, or
the metal1 bar that joins the fingers' pads) 0.45 um out beyond it at the device's centre line
and puts the gate's via1 there, 0.55 um from the strips' metal2.
