# Chain: trip point against a vdda step

## Failure
chain_vdda_step.sp (I1 closed on 2 pF, 10 mV vdda step, worst change over 16 us) gave
0.101 / 0.147 / 0.108 of the step (typ / slow / fast) with the reference current set by a
resistor from the PMOS diode, (vdda - Vsg)/R. With a self-biased reference it gave 0.186 at
slow once the PMOS input was made denser.

## Cause
The trip point is the NMOS Vgs at the header current, so it follows the current's
dependence on vdda: 1/(vdda - Vsg) for the resistor reference. With the self-biased
reference the headers themselves were the path: at slow the header of I1 had 65 mV of
drain voltage, in triode, so its current followed vdda.

## Fix
A PTAT reference (MRN1/MRN2 at 1:8 with RREF), whose current does not depend on vdda, and
a header unit of 4/1 um instead of 2/1 um, which saturates at a lower drain voltage:
0.034 / 0.084 / 0.029 of the step (typ / slow / fast).
