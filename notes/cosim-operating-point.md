# d_cosim: logic outputs at the operating point

## Failure
Every conversion deck started with "gmin stepping failed, source stepping
failed" and fell back to a transient operating point; an `op` alone gave no
result.

## Cause
d_cosim holds all its outputs low until the first time step. With az low the
auto-zero switch is open at the operating point, so the sense node has no DC
path and the matrix is singular; the plates were also out of their reset state.

## Fix
The simulation wrapper rtl/paucap_cosim.sv sends az, exc, test and ped out
inverted, and the fixture turns them back with XSPICE inverters in the digital
domain, so all-low outputs are the reset state at the operating point. The
operating point then converges with dynamic gmin stepping and the logic idles
in reset as the plan wants. The product logic paucap_ctrl keeps its polarity.
