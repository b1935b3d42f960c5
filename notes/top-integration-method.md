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

## Second failure
With gear, the slow-process runs at -40 C still stopped with "timestep too
small": convert.sp at 17.2 us with the first chain, and vdd_shift's 1.32 V run
at 1.17 us, during the chain's power-up, with the reworked one.

## Fix
abstol=1e-10 (a 100 pA current tolerance, against currents of microamps in the
chain and milliamps in the excitation driver) clears both at no cost in run
time (40 s for convert.sp at typ, the same code). chgtol=1e-16 also clears
them but takes 61 s, over the 60 s budget.
