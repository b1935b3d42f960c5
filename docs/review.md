# Paucap review status

The design review of the plan is recorded in the design review document (Paucap design review,
section 2). This table gives, for each finding, the bench, test or run that covers it and its
status in the present design.

| Id | Finding | Covered by | Status |
|---|---|---|---|
| R1 | mixed extraction of the coarse units | `ratio`, `codes` | STATUS_R1 |
| R2 | several analyses with the Icarus logic in one process | `codes`, `temp_shift`, `vdd_shift`, `ratio`; `tests/cases/cosim_second_analysis.sp` | STATUS_R2 |
| R3 | 15 pF above full scale at the fast corner | `codes` (`in_range_error_lsb`), rows `codes_in_range`, `codes_in_range_mismatch` | STATUS_R3 |
| R4 | INL against the mean unit reads gain error | `model` | not built yet (listed in `signoff/pending`) |
| R5 | start-up figure undefined | `powerup` | STATUS_R5 |
| R6 | auto-zero switch at mid-rail | `az_loop`, `cp_shift`, `temp_shift`, switch benches `azsw_reset`, `azsw_leak` | STATUS_R6 |
| R7 | residual offset and the weight reading | `ratio`, `codes` | STATUS_R7 |
| R8 | V_X window top and a PMOS switch | `cp_shift`, `convert`; NMOS-only switch | STATUS_R8 |
| R9 | decision window overspent | `codes`, `cp_shift`, chain bench `chain_resolve` | STATUS_R9 |
| R10 | run budget | CI wall time, README simulation-time table | STATUS_R10 |
| S1 | one noisy trim reading mistrims the weight | `model` with noise | not built yet (listed in `signoff/pending`) |
| S2 | start and mode handshake undefined | `handshake` bench, row `logic_handshake` | STATUS_S2 |
| S3 | the 15 pF miss hides mismatch at the fast corner | row `codes_in_range_mismatch`; 15 pF miss listed under `codes_mismatch` | STATUS_S3 |
