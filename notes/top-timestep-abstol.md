# Timestep too small at slow and in the trim

Cause: with gear and abstol = 100 pA, supply_step stopped with "timestep too small" at 0.65 us in the supply ramp at ss, -40 C. abstol = 10 pA cleared that case on one run but stopped the trim conversions at typ at 35.6 us, and the ramp case again on the next netlist.

Fix: gear with abstol = 100 pA and reltol = 1e-4 for every converter run. Both cases then finish; one trim took 54 s against 40 s without the tighter relative tolerance.
