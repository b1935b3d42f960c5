# chain tau: attempt 1

Budget: I1's measured time constant <= 48 ns (chain_ac.sp, first_pole_ns).

Tried: First cut with the resistor reference, MNC 4/0.2 um.

Run: `tools/ngrun typ build/chain_work/dbg/ac_dbg.sp build/chain_work/ac2/typ`

Figure: 84 / 126 / 8.9 ns (typ / slow / fast), with A0 at fast 63.
