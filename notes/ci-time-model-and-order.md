# CI time: the model's block runs and the order of the rows

Cause: with the model, agree, logic, reset and flow benches added, `bash .ci/run` on a clean
clone took 2039 s against the 30-minute aim. A model run took about 160 s, 80 s of it in the
decision-point deck (an 18.5 us ramp at 1 ns output steps), and there are 13 of them plus three
under the planted fault. And the slow-hot resolution run (about 7 minutes), the longest single
run, was submitted last with the project rows, so it started when the other runs were nearly
done and ended the sign-off alone.

Fix: the decision-point ramp is 9 us (the loop starts settled from its operating point) at
about 0.3 mV/us, and the block runs print at 2 ns steps (the solver still sets its own steps);
a model run takes about 73 s. In one scratch run of the model bench at typ before the change
and one after (not kept), the capacitances agreed to six digits, INL moved by 0.016 LSB, the injected charge
moved by 0.06 fC and the decision point by 10 uV (0.02 LSB at the trim point). The row chain_resolve_slow_hot is the first of the
project rows in signoff/paucap.toml, so its run starts earlier. The clean-clone run of e3c3752
took 1461 s.
