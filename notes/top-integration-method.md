# Whole converter: integration method

## Failure
With ngspice's default trapezoidal integration, convert.sp at typ stopped with
"timestep too small" at 29.08 us, just after the switch closed at the end of
the conversion; the same deck under gear integration finished.

## Cause
Trapezoidal integration rings on the sharp edges of the latch and the switch
and does not damp the chain's internal loops.

## Fix
signoff/paucap.toml sets method=gear for every run. gear with reltol=1e-4 also
finishes but takes 76 s against 42 s for one conversion at typ, which is over
the 60 s budget, so reltol stays at its default.
