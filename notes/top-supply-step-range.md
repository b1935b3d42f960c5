# supply_step: no residue above full scale

Cause: at 15 pF the fast corner's input lies above the 993-unit full scale, I1 sits at its rail through the last trials, and the residue read from its output was meaningless (6.5 LSB for the vref step against 1.65 expected). At slow the residue was read 0.45 us after the trial edge, before I1 had settled (its first pole is near 280 ns there).

Fix: the bench converts 14 pF, in range at every corner, reads I1's output 50 ns before the next edge, and refuses a residue beyond 4 LSB.
