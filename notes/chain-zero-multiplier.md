# Chain: a device with m = 0 gave a singular matrix

A first cut of the shunt-held I1 left an unused replica device in the
schematic with m = 0, to keep its place in the layout. ngspice keeps such a
device's nodes and gives them no conductance, so the operating point stopped
with a singular matrix. Fix: unused devices are removed from the schematic,
not multiplied by zero.
