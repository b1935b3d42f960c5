# Chain: reference start-up did not release

## Failure
The first cut of the PTAT reference drew about ten times its current at typ: vbr sat at
0.33 V and every header followed.

## Cause
The start-up detector MSS (0.3/0.13 um) senses ng, which sits at 0.33 V in weak inversion
while the reference runs. That is below MSS's threshold, so the weak pull-up MSU kept sx
high and MSK kept pulling vbr down.

## Fix
MSS is a copy of MRN1, so it carries the reference's current density at ng and pulls sx
to vss once the reference runs (sx: 12 mV at typ). MSU is 0.15/20 um so that its current
stays far below that.
