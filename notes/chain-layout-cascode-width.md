# Chain layout: I3-I5 cascode width

## Failure
The first extraction of the drawn chain did not match its schematic: MPC3, MPC4 and MPC5 were
0.375 um wide in the schematic and 0.38 um in the layout, 1.3 % apart.

## Cause
The device generator draws widths on a 10 nm step and rounded 0.375 um up.

## Fix
The schematic gives MPC3-MPC5 0.38 um. The chain benches (`chain_ac.sp`, `chain_resolve.sp`,
`chain_leak.sp`) were run again at typ, slow and fast on the schematic and on the extraction.
