# Paucap review status

The design review is recorded in the design review document (Paucap design review, section 2).
The table below gives, for each finding, the bench, test or run that covers it and its status in
the present design. Row figures are from the sign-off run named in the project overview (Paucap,
section 2). Block figures are from the block benches named, each run at typ, slow and fast with
`tools/ngrun CORNER benches/NAME.sp` on the schematics of the commit that each row names (the
chain's from commit f94361c, whose chain netlist is the one of that run; rows that name none,
c7c9c58); the crossing figures are in the crossing table (Paucap corner crossings).

| Id | Finding | Covered by | Status |
|---|---|---|---|
| R1 | mixed extraction of the coarse units | `ratio`, `codes` | met: every coarse unit, the test unit included, is an instance of the drawn `ccoarse_unit`, and both arrays are built from one drawn unit cell and simulated from their extraction; ratio 61.995 at every corner, weight error 0 |
| R2 | several analyses with the Icarus logic in one process | `codes`, `temp_shift`, `vdd_shift`, `ratio`; `tests/cases/cosim_second_analysis.sp` | handled: each condition is its own process on one netlist and seed; `codes` measures the fine unit by charge in two of its processes and stops if they differ by more than 100 ppm |
| R3 | 15 pF above full scale at the fast corner | `codes` (`in_range_error_lsb`), rows `codes_in_range`, `codes_in_range_mismatch` | listed: `codes_corners` misses at fast from the 15 pF point alone (`signoff/pending`, three attempt records); the other points are in range and within 2 LSB there |
| R4 | INL against the mean unit reads gain error | `model` (rows inl, dnl, missing_codes and their mismatch rows) | fixed: INL and DNL of the trimmed code against its end-point line over codes 0 to 993, from a C_S ramp of the model in 0.05 LSB steps; INL 0.070 / 0.060 / 0.151 LSB and DNL 0.050 / 0.050 / 0.100 LSB (typ / slow / fast), at most 0.178 and 0.250 LSB over ten mismatch samples, no missing code; the gain error is printed apart (`gain_error_pct`) |
| R5 | start-up figure undefined | `powerup` | met: rst_n released 1 us after the supplies settle, no initial conditions, the first conversion after release scored |
| R6 | auto-zero switch at mid-rail | `az_loop`, `cp_shift`, `temp_shift`; switch benches `azsw_reset`, `azsw_leak` | met: phase margin at least 84.6 deg on the extracted chain; injection at most 0.71 fC; the reset time constant at 52 pF is 231 / 305 / 196 ns (typ / slow / fast, `azsw_reset` at commit f94361c) against 400 ns, since I1's input now lowers V_M1 at slow and its gm is 212 / 179 / 240 uS; at ss, -40 C the switch still charges C_IN slowly from far away (the first conversion after rst_n reads 0.81 LSB apart from the second in `supply_step`, which the powerup row judges at 0.44 LSB) |
| R7 | residual offset and the weight reading | `ratio`, `codes`, `model` | met: zero-input code 0 and weight 62 at every corner and sample. The model bench measures eps at the trim point from the switch's injected charge and the chain's decision point: 0.037 / 0.035 / 0.064 LSB (typ / slow / fast) and -0.051 to 0.124 LSB over ten mismatch samples, within the 0.2 LSB budget |
| R8 | V_X window top and a PMOS switch | `cp_shift`, `convert`; NMOS-only switch | switch NMOS-only; the window is now the floor of F1 |
| R9 | decision window overspent | `codes`, `cp_shift`, chain bench `chain_resolve` | partly: the largest fine bit and a coarse unit settle in under 8 ns at every corner; the chain resolves 0.1 LSB from the opposite rail at 52 pF in 709 ns at typ on the schematic (commit 219f2ab), and at slow and fast one direction is not resolved within the bench (`chain_resolve` in `signoff/pending`: I2's trip point at fast lies 195 uV from V_M1 referred to V_X, beyond the 40 uV step, and at slow the bench's reset leaves V_X unsettled at 52 pF); a saturating trial leaves at most 13 uV on I1's rail (`a1_memory_uv`, `tools/ngrun typ benches/chain_resolve.sp` on commit 219f2ab); every conversion row is met at the three corners |
| R10 | run budget | simulation-time table of the project overview (Paucap, section 4) | met: see that table |
| S1 | one noisy trim reading mistrims the weight | `model` with noise | fixed: on the model with its .noise estimate on (0.24 / 0.18 / 0.28 LSB rms at the trim point, typ / slow / fast, and up to 0.58 LSB over the mismatch samples), 200 parts trimmed with medians of 15 readings differ from the noise-free trim in 0 % at the three corners and 0 to 3 % over ten samples; with single readings in 0 to 12.5 % at the corners and 17 to 46.5 % over the samples |
| S2 | start and mode handshake undefined | `handshake` bench, row `logic_handshake` | fixed: 0 failures |
| S3 | the 15 pF miss hides mismatch at the fast corner | row `codes_in_range_mismatch` | fixed: the row holds `in_range_error_lsb` over five seeds |
| E1 | the chain's stages were not inverters | `chain_ac`, `chain_resolve`, `chain_noise`; `codes`, `cp_shift` | partly: I1 is a cascode inverter whose PMOS input takes V_X through CCP on a rail held by a flipped voltage follower, I2 to I5 cascode inverters; gm 212 / 179 / 240 uS and A0 207 / 240 / 113 meet their budgets; I1's first pole 119 / 93 / 65 ns (30-48 ns) and the noise at 52 pF 0.0999 / 0.112 / 0.125 LSB (0.1) miss at some corners after three new recorded attempts each (`signoff/pending`, `signoff/attempts/chain_*_5` to `_7`, `chain_tau_4` to `_6`); block figures at commit f94361c; every conversion row is met |
| E2 | gate area on V_X leaked | row `cp_shift_edges`; `chain_leak`; `temp_shift` | partly: only I1's input pair and CCP are on V_X; `chain_leak` takes the charge along the trials of C_S = 1 pF, C_P = 0: 0.041 LSB at typ (700 pA in the MSB trial) and 0.108 LSB at slow (437 pA), with MN1's gate now 0.68 um^2 (`tools/ngrun CORNER benches/chain_leak.sp` on commit e1ca9a1); at fast its transient stops at the first trial's 0.5 V step (timestep too small), so the fast figure is not measured; `cp_shift_edges` and `temp_shift` read at most 1 LSB, both within their rows |
| E3 | vdda was the charge reference | row `supply_step`; the datasheet's ripple limit | fixed: a `vref` pin for every plate driver with 9.4 pF of MIM on it; the trip point moves by 0.008 / 0.010 / 0.013 of a vdda step over 16 us with the bias held (`chain_vdda_step`, extracted); `supply_step` reads at most 0.037 LSB |
| E4 | en from vddd drove PMOS on vdda | crossing runs `vdda_high`, `vdda_low`; `chain_idd` | fixed: `en` and `az` are buffered again on vdda inside the chain and the switch; the chain's current is unchanged with `en` from a 1.08 V rail |
| E5 | energy window missed the largest draw | `energy` | fixed: one whole 16-clock period from 14.6 to 30.6 us, from vdda, vref and vddd |
| E6 | DAC plates fell before exc rose | row `sense_window` | fixed: exc, ped and test return first and the DAC plates fall in three groups; the lowest V_X is in the first coarse trials, 0.214 V at fast against 0.15 V |
| E7 | the fine unit was summed by instance path | `convert`, `codes`, `powerup` | fixed: the fine unit is measured by charge on the converter's own array in the conversion run (`benches/unit.inc`, tests in `tests/test_unit.py`) |
| E8 | resolution at ss, 1.08 V, 125 C | row `chain_resolve_slow_hot` | listed: resolved in both directions now, 804 ns on the extracted chain (473 ns on the schematic) against 400 ns (`signoff/pending`, `signoff/attempts/chain_resolve_5` to `_7`) |
| F1 | trip-point window against the step rule | `chain_ac`, `chain_vdda_step` | met: V_M1 0.502 / 0.539 / 0.502 V (typ / slow / fast) against floors of 0.45 / 0.42 / 0.48 V, at least 22 mV above each; the step rule holds |
| F2 | sense window on the wrong conversion | row `sense_window` | the row runs at C_S = 14 pF, C_P = 0 |
| F3 | supply step as a difference of codes | row `supply_step` | the bench reads the last residue from I1's output, in LSB (`benches/residue.inc`, tests in `tests/test_residue.py`); the reference is the second conversion, since the first after rst_n carries the chain's start-up at slow |
| F4 | 400 ns does not follow from 80 ns | `chain_resolve` | the budget is I1's measured time constant, 30-48 ns; missed (E1) |
| G1 | I1's NMOS input sets the noise | `chain_noise`, `chain_leak`, `model` | partly: 0.0999 / 0.112 / 0.125 LSB at 52 pF (typ / slow / fast, commit f94361c) against 0.1 LSB; these bound the noise at the trim point's smaller node |
| G2 | brick-wall noise estimate | `chain_noise`, tests in `tests/test_cds_noise.py` | fixed: the output density is weighted by the correlated double sample of the auto-zero for the first decision (2 us after the switch opens) and the last (11 us), with the loop's own response, plus the switch's sampled noise |
| G3 | I1's pole, slow-hot resolution, trip point at fast | `chain_ac`, `chain_resolve`, rows `sense_window`, `chain_resolve_slow_hot` | partly: V_M1 meets its floor at every corner and `sense_window` is met (0.214 V at fast); the slow-hot resolution and I1's first pole stay listed (E1, E8) |
| G4 | 15 pF above full scale at cap bcs | `codes` | out of reach in the lock with three attempt records; the row runs and prints as unmet |
| G5 | the logic's clock power | `flow` | fixed: seven integrated clock gates; 1.21 uW, 0.0194 nJ a conversion against 0.02 nJ (flow bench of the CI run of 3f7e972), with `logic_bench`, `logic_reset` and the flow rows met |
| G6 | reset length, two starts, measure-mode length in the plan | `logic_bench`; datasheet, section 7 | fixed: the plan follows the logic and the datasheet states the 2.5 clocks, the 12 clocks and the first start's mode |
| H1 | I1's rail a1 held only by the replica | rows `a1_impedance`, `shunt_pm`, `startup`, `chain_vdda_step` of `signoff/chain.toml`; `chain_ac`, `chain_noise`; row `supply_step` | fixed: a flipped voltage follower holds a1 at a replica's level under a constant header current; a1 at 10 kHz 247-309 Ohm, shunt loop phase margin 81.9-85.0 deg, start-up 3.1-14.7 us from the supply's 99 %, all on the extracted chain; I1's gm 212 / 179 / 240 uS |
| H2 | trip point at fast | `chain_ac`; row `sense_window` | fixed: MN1 0.75/0.9 um in three fingers, V_M1 0.502 / 0.539 / 0.502 V, 22 mV above the fast floor; `sense_window` 0.214 V at fast |
| H3 | A0 at fast | `chain_ac` at fast | fixed: A0 113 at fast (207 / 240 at typ / slow), with a1 from the replica and no well on vdda under I1 |
| H4 | time constant against the noise band | `chain_ac`, `chain_noise` | listed: first pole 119 / 93 / 65 ns against 30-48 ns; RL at 0.66 MOhm gives 76 / 57 / 46 ns but A0 82.5 at fast and more noise (`signoff/attempts/chain_tau_6.md`) |
| H5 | held bias droop | row `hold_droop` of `signoff/chain.toml`; `chain_resolve`; `logic_bench`, `reset`, `flow` | fixed: the logic's `bh` opens the holds 1.5 clocks before the switch (half a clock after the long reset); hold capacitors 2.4 and 4 pF, the sink gates at a quarter of their area and transmission-gate samples give 0.017-0.034 LSB over 12 us on the extracted chain |
| H6 | current is not the limit | `chain_idd` | the chain draws 46.2 uA at typ against 60 uA |
| H7 | chain_out_cm's operating point | row `chain_out_cm` of `signoff/chain.toml` | fixed: a settled transient ramp with a hold at the trip point; at most 0.462 V, at slow |

The corner crossings of the specification's ranges (slow and hot, fast at low supply, fast and cold, slow at high supply, transistors against passives, and split supplies) were run once outside the sign-off, with each block's shortest bench and one conversion (Paucap corner crossings, made by `make crossings` on commit 017428a, whose netlists are those of the CI run). The converter converts the 8 pF sensor within 1.06 LSB at every crossing (at fast with a 1.08 V supply). No block stops working there. The chain's A0 is at least 108 and its gm at least 181 uS at every crossing; its trip point is 0.437 V at ff, 1.32 V, -40 C, under that crossing's 0.48 V floor (0.25 vref + 0.15 V), since MN1's threshold rises in the cold, and its first pole reaches 150 ns with vdda at 1.08 V and vref at 1.32 V. The latch at slow with passives at bcs takes 137 ns (its common mode there lies above the chain's output range, row `chain_out_cm`: at most 0.462 V, at slow).
