# cp_shift: switching the bench parasitic

## Failure
cp_shift.sp at slow stopped with "timestep too small" at 29.22 us, just after
the first 16 pF parasitic was switched onto the sense pin (sign-off run of
commit c402f42).

## Cause
The switched capacitors start uncharged after the supply ramp, and the bench
switch closed with 1 Ohm: a step of several hundred millivolts on the sense
node with a 16 ps time constant, far stiffer than anything in the converter.

## Fix
The switch has 1 kOhm on, a cable's resistance, which spreads the step over
some 20 ns while the converter idles in reset. cp_shift.sp then runs at typ,
slow and fast (shift 0 LSB at each; tools/ngrun with method=gear
abstol=1e-10, commit 584c61a).
