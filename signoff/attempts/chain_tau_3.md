# chain tau: attempt 3

Budget: I1's measured time constant <= 48 ns (chain_ac.sp, first_pole_ns).

Tried: Final design, no load resistor.

Run: `tools/ngrun slow benches/chain_ac.sp build/chain_work/fin/chain_ac_slow`

Figure: 179 / 278 / 61 ns (168 ns at slow, 125 C). The output resistance that A0 >= 100 needs at fast is 3 to 8 times larger at typ and slow, and the time constant follows.
