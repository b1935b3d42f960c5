# Flow: lclk missed hold as a data output

With every output under the same output delays, the flow's final report had
-67 ps of hold at slow and -59 ps at fast on lclk. lclk = fire & ~clk is
clk through one gate taken off the clock's root, ahead of the registers'
tree, while the port budgets count from the registers' mean arrival; the
repair doesn't buffer a clock path, so it stayed. The latch takes nothing
from the logic at that edge, so there is no hold requirement to meet. Fix:
lclk is a forwarded clock, an inverted combinational generated clock on its
port (flow/constraint.sdc), and only the data outputs carry output delays.
Final hold slack 0.105 ns over both corners.
