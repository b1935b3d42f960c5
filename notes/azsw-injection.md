# Switch: dummy size for charge injection

A half-size dummy (the textbook value for an even split) left -2.8 fC at
fast and -1.3 fC at typ with 4 um switches (azsw_reset.sp): the large C_IN
on vx takes more than half of M1's channel charge. With 2 um switches (tau at
slow is still 268 ns against 400 ns) and a 1.5 um dummy, the injection is
within +-0.61 fC at typ, slow and fast, for the least and largest C_IN.
