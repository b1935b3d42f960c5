# cdac-pedestal-wiring : drawn wiring made the pedestal 0.53 unit

On the first extraction of cdac_fine the pedestal read 0.528 fine unit (`dac_units` on the
extracted cells, typ) against 0.5009 on the schematic, a fixed 0.028 LSB in the residual offset
that the integer trim cannot remove.

Cause: every cell gets the same wiring from top plate to bottom plate (the TopMetal1 stripe over
the Metal5 plate's margin), 0.43 fF on a unit and 0.69 fF on the pedestal, whose smaller MIM
leaves more plate under the stripe. A unit grew by 2.7 %, the pedestal by 8.5 %.

Fix: the pedestal is 2.19 x 2.19 um (7.54 fF of MIM); with its wiring it reads 0.4997, 0.4965
and 0.5036 unit at typ, slow and fast (the cap corners move the MIM but not the wiring).
