# chain time constant: attempt 5

Budget: as in chain_tau_4.md.

Tried: the design as drawn (commit f94361c): MN1 0.75/0.9 um in three fingers, I2's input one finger
of it, RL unchanged.

Run: commit f94361c, `tools/ngrun CORNER benches/chain_ac.sp` at typ, slow and fast.

Figure: 119 / 93.4 / 65.4 ns (typ / slow / fast), A0 207 / 240 / 113. The first pole as the bench
reads it depends on I2's operating point: the small-signal point lies 50 uV above V_M1, which puts
i1o at V_M1 - A0 x 50 uV, and I2 next to its own trip point loads i1o with its Miller capacitance;
with V_M2 within 2 mV of V_M1 at typ that load is largest. A0 C_out / gm reads 66 / 95 / 39 ns.
