# C_P benches: an uncharged parasitic outlasted the reset

Cause: cp_shift switched an uncharged 16 pF onto the sense pin in reset. V_X fell 0.19 V, I1's output went to the rail, and at slow and cold the switch, whose gate drive over a 0.56 V trip point is near threshold, took longer than the reset to bring V_X back: the next code read 108 LSB high. A real parasitic always sits at the sense node's voltage.

Fix: each switched parasitic follows the sense node through a bench copy (a unity VCVS) until it joins, and start is held low for two clocks after each conversion, so the converter idles in reset for 4.5 us around the change.
