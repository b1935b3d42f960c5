# chain resolution: attempt 5

Budget: 0.1 LSB at V_X resolved from the opposite rail at 52 pF within 400 ns at ss, 1.08 V,
125 C (chain_resolve.sp, resolve_ns; row chain_resolve_slow_hot).

Tried: the shunt-held I1 with NMOS-only sample switches (commit 693f178).

Run: `signoff sim signoff/paucap.toml chain_resolve --corner slow_1p08V_m40C --at temp=125` on
commit 693f178 (extracted chain), and the reset of benches/chain_resolve.sp with V_X, MP1's gate
and its replica saved, `NGRUN_TEMP=125 tools/ngrun slow`, on the schematic of commit 958fc56.

Figure: no value: both trials at 52 pF and both at 17.5 pF ended on the same side. At the end of
the reset V_X stood at 0.415 V (52 pF) and 0.470 V (17.5 pF) on the extraction, and on the
schematic MP1's gate stayed 0.1 V above its replica through the reset, which the NMOS sample switch, with 0.45 V of gate drive there, could not follow
(notes/chain-sample-switch-drive.md).
