# ============================================================================
# constraint.sdc : paucap_ctrl, 1 MHz, slow and fast corners
# ============================================================================
current_design paucap_ctrl

# the converter's clock: 1 MHz, 16 clocks a conversion
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
# the hub's clock: 200 ps of jitter and skew for setup, 50 ps for hold
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, both ways, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set hub_inputs [get_ports {rst_n start mode[*] weight[*] offset[*]}]
set data_outputs [get_ports {az bh exc test ped bc[*] bf[*] code[*] done}]

# hub registers drive the trim and control inputs; the SR latch's NAND drives cmp
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $hub_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
# each output sees one small inverter of a logic buffer and its route: 10 fF
set_load 0.010 [all_outputs]

# budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Hub registers on the same rising edge (rst_n too: its release is timed as
# recovery and removal): their clock-to-Q and the route across the die are a few ns; 100 ns (a tenth of the period) leaves the hub room to
# move them. No credit for the hub's clock-to-Q in hold: 0.
set_input_delay {*}$outside -max 100.0 $hub_inputs
set_input_delay {*}$outside -min 0.0 $hub_inputs

# cmp: the latch fires at the falling edge (lclk) and its SR output settles in
# the low half. It may be as late as 450 ns after the fall, which leaves the
# logic 50 ns to the rising edge; it can't move before the fall: 0.
set_input_delay {*}$outside -clock_fall -max 450.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports cmp]

# Outputs drive transistor buffers, which sample nothing: each step of the
# conversion has half a clock to settle, and the logic may use 10 ns of it
# after either edge (the coarse DAC alone takes 60 ns). Output delays of
# half a period less 10 ns on both edges check each output within 10 ns of
# the edge that moved it. No hold requirement: 0, so none moves before the tree.
set_output_delay {*}$outside -max [expr {$period / 2 - 10.0}] $data_outputs
set_output_delay {*}$outside -clock_fall -max [expr {$period / 2 - 10.0}] -add_delay $data_outputs
set_output_delay {*}$outside -min 0.0 -add_delay $data_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $data_outputs

# lclk = fire & ~clk is the latch's clock, forwarded: clk through one gate,
# ahead of the tree, so it is a clock at its port and no data output
create_generated_clock -name lclk -source [get_ports clk] -combinational -invert [get_ports lclk]
