# Converter: supply_step's reference conversion was the first after rst_n

With the shunt-held I1, supply_step at ss, 1.08 V, -40 C read 0.83 LSB against 0.5. The same
deck with no vdda step read 0.81 LSB: the reading of the first conversion, after the long reset
that follows rst_n, and of the second differed by that much with no step at all. At ss, -40 C
the chain takes 12-15 us from its supply to settle (chain_startup.sp): MP1's sampled gate
follows its replica through a sample switch with little gate drive there, and V_X through the
reset switch near its threshold, so the first reset ends on a sampled bias that is still moving.
Fix: four conversions; the first only settles the chain, the second is the reference, the third
takes the vdda step and the fourth the vref step. The vdda step then moves the reading by
0.024 LSB at slow, and the vref step by 1.48 LSB against the 1.55 LSB that the charge balance
gives (2.29 before). The bench prints first_to_second_lsb; the first conversion's own accuracy
is the powerup row's.
