# Model: leakage from V_X read as a transient staircase

Cause: the first leakage table for the model held V_X at eight levels for 0.4 us each and
averaged the hold source's current at the end of each level. It read -398 pA at 0.1 V, then
+84 pA, -172 pA and +997 pA further up: not a leakage curve. After each step of V_X the
chain's bias nodes (I1's header and cascode gates, held by their capacitors) were still
settling, and their displacement current through I1's gate capacitance reached the source.

Fix: a DC sweep of V_X with the switch open (gate and junction currents are DC in the kit's
models), read at the eight levels (benches/blocks.py, leak deck): -336 pA at 0.1 V, falling
through zero near 0.7 V and +65 pA at 1.2 V at typical. The deck also runs in 3 s in place of
a longer transient.
