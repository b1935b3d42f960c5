# Chain layout: vx stubs from both rows

## Failure
MP1's gate stubs come down to the vx track and MN1's come up to it. Where a unit of each
stood 0.15 um apart the kit's deck found M2.b and V2.b (two via2 0.16 um apart). Erasing the
second via2 with Magic's `erase via2` took the metal2 around it too and left M2.a slivers.

## Cause
The two rows are placed independently, so the units' gate centres fall anywhere against each
other. Magic's contact types carry their metal: erasing a via erases its metals.

## Fix
The stub procedure keeps the x of every via2 on vx; a vx stub that comes within 0.6 um of one
joins it on metal2 over the track and draws no via2 of its own.

## Status
Since I1 takes its PMOS input through CCP, MP1's gates are on vgp, whose track lies two rows above
vx, beyond vss.2; vx carries only MN1's gate stub and the stack from CCP's top plate. The stub
procedure keeps the joining rule for any one-track net reached from both rows.
