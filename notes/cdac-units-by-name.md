# cdac-units-by-name : the model sums of dac_units fail on extracted cells

`dac_units` checked its charge figures against the sum of the capacitances that ngspice holds for
each unit, read by instance name (`@c.xf.xu5_0.c1[capacitance]`). On the extracted arrays, which
the ratio bench simulates, every such read printed `Error: no such device or model name`, which
voids the run, and the sums came out empty.

Cause: an extracted netlist names its devices X0, X1 ... and folds the top-plate wiring into
separate coupling capacitors, so no instance name reaches a unit, and no instance holds the unit
that the converter sees.

Fix: the by-name sums are gone from `dac_units`; the figures come from charge alone, which holds
on any netlist (the check agreed to 0.1 ppm on the schematics before it was removed).
