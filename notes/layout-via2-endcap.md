# layout-via2-endcap : a via2 at the end of a minimum metal2 line

The first driver of ccoarse_unit failed V2.c1 twice: the metal2 line that carries the input
inverter's output across the gap between the rows ended flush (0.005 um) with the via2 at each of
its ends.

Cause: a 0.2 um metal2 line encloses a 0.19 um via by 0.005 um at its sides, so its ends must
give the 0.05 um endcap; the line had been drawn to the via's edge.

Fix: the line runs 0.145 um past the centre of each end via (`plate_driver` in
layout/common.tcl), as every other metal line with a via at its end already did.
