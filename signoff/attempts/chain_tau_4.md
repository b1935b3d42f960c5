# chain time constant: attempt 4

Budget: I1's first pole 30-48 ns at every corner (chain_ac.sp, first_pole_ns).

Tried: the shunt-held I1 of chain_noise_5.md, with RL (rhigh, about 1.1 MOhm) from i1o to a return
near V_M1 to bound R_out, so A0 and the time constant.

Run: commit 312b45a, `tools/ngrun CORNER benches/chain_ac.sp` at typ, slow and fast.

Figure: 60.7 / 89.9 / 71.6 ns (typ / slow / fast), A0 186 / 212 / 129, gm 203 / 170 / 229 uS,
C_out 69 / 71 / 69 fF. The spread over corners is smaller than the old chain's (179 / 278 / 61 ns),
all above 48 ns.
