# Model: the decision-point ramp started on the wrong side

Cause: the block run that finds the chain's decision point ramped V_X up from its level after
the switch opened, then down, and read a rising and a falling crossing of out4 - out5. At
typical V_X after the opening (0.470083 V) already lay above the decision point (0.470069 V),
so the ramp up never crossed and the measure failed.

Fix: the ramp goes down first, then up, then down again, so it crosses whatever side the
opening leaves V_X on; the rising crossing is taken on the way up and the falling one on the
way down, and their mean takes out the chain's lag (benches/blocks.py, vx deck).
