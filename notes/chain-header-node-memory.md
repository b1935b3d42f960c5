# Chain: memory on the header node

## Failure
With the header node a of every stage held by an lv NMOS capacitor (I1: 20 x 20 um,
scaled in I2-I5), a 0.1 LSB decision after a saturating trial was fast one way and slow
the other (chain_resolve.sp, typ, 52 pF): 45 ns when i1o left the low rail, 672 ns when it
left the high rail.

## Cause
When a stage saturates, its core current falls and the shunt replica takes the header
current, so node a rises: 18 mV in I1 after a 20 mV trial, 80 mV in I2, whose input swings
from rail to rail. When the input comes back, the PMOS input has that much extra drive and
pushes the output up until node a relaxes with C/g. A rising output is helped and a falling
one held back, whatever the sign of the residue, so the capacitor stores the previous trial.

## Fix
No capacitor on node a. The shunt replica alone holds it, and its swing decays within a
few ns. chain_resolve.sp at typ then gives 523 ns (up) and 532 ns (down): the asymmetry is
gone, and what remains is I1's own time constant.
