# Paucap review status

The design review of the plan is recorded in the design review document (Paucap design review,
section 2). The table below gives, for each finding, the bench, test or run that covers it and its
status in the present design. Figures are from the sign-off run named in the project overview (Paucap, section 2),
on schematics. Block figures are from the block benches named, each run at typ, slow and fast
with `tools/ngrun CORNER benches/NAME.sp` on the schematics of commit 584c61a, which the block
benches' last runs used unchanged. The 49 s conversion time is from `signoff sim
signoff/paucap.toml convert --corner typ_1p20V_27C` on the same commit.

| Id | Finding | Covered by | Status |
|---|---|---|---|
| R1 | mixed extraction of the coarse units | `ratio`, `codes` | met on schematics: every coarse unit, the test unit included, is a `ccoarse_unit`; ratio 62.00000 to 62.00007, weight error 0 at every corner. The extracted half waits for the core layout (`core_layout` in `signoff/pending`) |
| R2 | several analyses with the Icarus logic in one process | `codes`, `temp_shift`, `vdd_shift`, `ratio`; `tests/cases/cosim_second_analysis.sp` | handled: a second transient or a second logic instance is refused by the simulator (the case above), so each condition is its own process on one netlist and seed; `codes` checks that the fine unit read in each process of a sample is identical, and it was in all five samples |
| R3 | 15 pF above full scale at the fast corner | `codes` (`in_range_error_lsb`), rows `codes_in_range`, `codes_in_range_mismatch` | listed: `codes_corners` misses by 43.4 LSB at fast from the 15 pF point alone (`signoff/pending`); the other points are within 0.91 LSB there |
| R4 | INL against the mean unit reads gain error | `model` | not built yet (`signoff/pending`) |
| R5 | start-up figure undefined | `powerup` | met: 0.45 LSB worst; rst_n released 1 us after the supplies settle, no initial conditions, the first conversion after release scored |
| R6 | auto-zero switch at mid-rail | `az_loop`, `cp_shift`, `temp_shift`; switch benches `azsw_reset`, `azsw_leak` | met: phase margin 90.2 deg worst; reset tau 366 ns at slow with 52 pF; injection 0.61 fC worst; leakage 0.244 nA at fast |
| R7 | residual offset and the weight reading | `ratio`, `codes` | zero-input code 0 and weight 62 at every corner; `codes_typ` 0.573 LSB. The residual eps itself is not measured to 0.2 LSB |
| R8 | V_X window top and a PMOS switch | `cp_shift`, `convert`; NMOS-only switch | switch NMOS-only; I1's trip point sits below the 0.4-0.5 vdda window at typ and fast (`chain_trip_point` in `signoff/pending`), which lowers the top of the V_X window |
| R9 | decision window overspent | `codes`, `cp_shift`, chain bench `chain_resolve` | partly: the largest fine bit settles in 6.2 ns and a coarse unit in 6.3 ns at slow (`dac_settle`); the chain resolves 0.1 LSB from the opposite rail at 52 pF in 414-554 ns against 400 ns (`chain_resolve` in `signoff/pending`); every locked conversion row is met |
| R10 | run budget | simulation-time table of the project overview (Paucap, section 4) | met: one conversion takes 49 s alone on one core at typ (`convert`), 55 to 68 s with eight runs sharing eight cores; the whole sign-off took 700 s on eight cores |
| S1 | one noisy trim reading mistrims the weight | `model` with noise | not built yet (`signoff/pending`): the rule, each trim reading the median of 15 conversions, is part of the model's description |
| S2 | start and mode handshake undefined | `handshake` bench, row `logic_handshake` | fixed: start is sampled in idle and in the reset after rst_n, where it is remembered; mode is latched with it; start is ignored during a conversion; only rst_n aborts; 0 failures |
| S3 | the 15 pF miss hides mismatch at the fast corner | row `codes_in_range_mismatch` | fixed: the row holds `in_range_error_lsb` over five seeds (0.847 LSB worst). The sign-off draws mismatch samples at the typical corner only, where 15 pF is in range, so `codes_mismatch` is met (0.847 LSB) and has no miss to list |
