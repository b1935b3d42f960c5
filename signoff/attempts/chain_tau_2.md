# chain tau: attempt 2

Budget: I1's measured time constant <= 48 ns (chain_ac.sp, first_pole_ns).

Tried: A 1 MOhm rhigh load from i1o to I1's replica node s1 to set the output resistance.

Run: `tools/ngrun slow build/chain_work/ac_L.sp build/chain_work/acL/slow (chain_ac.sp on that netlist)`

Figure: 97 / 138 / 51 ns, with A0 at fast down to 53.
