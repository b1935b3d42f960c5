# d_cosim: one Icarus run per ngspice process

## Failure
A deck with two transients (reset between them) printed "This VVP simulation
has already run and can not be reused", and the second transient read a stale
output: tests/cases/cosim_second_analysis.sp gives 1 for the first and 0 for
the second, where both should read 1. Two d_cosim instances of one image in one
deck fail the same way.

## Cause
Icarus's libvvp runs a compiled design once per process.

## Fix
Benches never repeat an analysis or instantiate the logic twice. Several
conversions of one condition run back to back in one transient (cp_shift, the
trim); each other condition is its own ngspice process with the same netlist
and seed (codes, temp_shift, vdd_shift, ratio). The codes bench checks that
the fine unit it reads is identical in every process of one sample, which is
true only if the mismatch draws are.
