# Whole converter: operating point at the slow corner

## Failure
With the reworked chain, every conversion deck at slow (ss, 1.08 V, -40 C)
failed its operating point: gmin stepping, source stepping and the transient
fallback all stopped, with NaN on every chain node. The chain alone with its
switch closed (a 30 pF input node) fails the same way; the rppd reference on its
own converges.

## Cause
Newton iterations from the full supply diverge in the chain's stacked,
high-gain stages at -40 C. A 1 TOhm shunt on every node lets them converge, but
such a shunt on the sense node would leak about 0.3 LSB of charge in one
conversion.

## Fix
Conversion decks start from 0 V supplies, which ramp to vdd in 1 us; rst_n is
released at 1.2 us and the 16-clock reset settles the sense node. convert.sp
then converts at typ, slow and fast with no convergence warning, in 38 to 41 s
each. The AC bench az_loop.sp, which needs a true operating point, sets
rshunt=1e9, whose pole on the input node is near 10 Hz, far below the loop's
crossover.
