# d_cosim: order of the vector bits

## Failure
The first whole conversion (convert.sp, typ) read 896 for an expected 499. The
logic had run with its clock on the comparator input and its outputs shuffled.

## Cause
d_cosim gives the first node of its input list to the most significant bit of
the Verilog input vector, and the most significant bit of the output vector to
the first node of its output list. The fixture listed the nodes from bit 0 up.
A three-bit pass-through probe (tests/cases/cosim_probe.v) showed it: with
dout = {din[2], 0, 0}, a pulse on the first input node appears on the first
output node.

## Fix
benches/converter.inc lists the d_cosim nodes from din[18] and dout[25] down,
with a comment. The next run read 500 against 499.4.
