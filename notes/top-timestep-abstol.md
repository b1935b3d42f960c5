# Timestep too small at slow with abstol 100 pA

Cause: supply_step stopped with "timestep too small" at 0.65 us in the supply ramp at ss, -40 C, and the extracted latch did the same at a 0.7 V input common mode, both with gear and abstol = 100 pA.

Fix: abstol = 10 pA for every converter run; one conversion took the same time.
