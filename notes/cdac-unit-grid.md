# cdac-unit-grid : the 3.215 um unit is not drawable

The unit was sized at 3.215 x 3.215 um for 16.02 fF. The kit's generator draws a cap_cmim
centred on its origin, and half of 3.215 um falls between two points of the 5 nm grid: Magic
rounded each side outward and drew 3.22 x 3.22 um. LVS passed (sizes agree within 1 %), but the
extracted netlist carried 3.22 um against 3.215 um in the schematic, 0.3 % apart.

Cause: a centred square of side w is on the grid only if w/2 is, so w must be a multiple of
10 nm.

Fix: the unit is 3.22 x 3.22 um in both schematics (16.07 fF at typ), and the pedestal a size on
the 10 nm grid too (2.19 um, see cdac-pedestal-wiring). Schematic and extraction now agree.
