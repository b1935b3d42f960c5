# cdac-meas-digits : meas results carry seven digits

With the integrator in place, the levels were first read with `meas tran ... find v(qf) at=...`.
The integrator node sits at 0.45 V (gmin current through its 1 TOhm bleed) and the pedestal moves
it by 9.6 uV, so the pedestal read 8.083 fF at typ and 6.818 fF at fast instead of 8.023 and
7.260 fF.

Cause: a `meas` result is kept with seven significant digits, a resolution of 0.1 uV here.

Fix: the levels are averaged from the full-precision vectors over a 30 ns settled window
(`mean(v(qf) * w) / mean(w)`). The pedestal now matches the model to 10 ppm (`dac_units`, typ).
