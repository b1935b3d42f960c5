# Chain layout: the 52 um MIM drawn 30 um wide

## Failure
The first drawn CCP (cap_cmim, 52 x 52 um in the schematic) came out 31.2 um on a side, and LVS
found vgp open: the Metal5 tab that takes CCP's bottom plate to the c3 track of vgp (MSW2's
source) lay 0.8 um below the plate's edge.

## Cause
Magic's cap_cmim generator clamps w and l to its defaults `wmax 30 lmax 30` and only prints
"Capacitor width must be <= 30" to the log.

## Fix
CCP is generated with `wmax 52 lmax 52` beside its w and l. The kit's deck passes it, and LVS
matches the 52 x 52 um capacitor with its bottom plate on both vgp tracks.
