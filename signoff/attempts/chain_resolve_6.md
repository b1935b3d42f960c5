# chain resolution: attempt 6

Budget: as in chain_resolve_5.md.

Tried: the sample switches of vfg and vgp as transmission gates (commit f94361c, the design as
drawn).

Run: `NGRUN_TEMP=125 tools/ngrun slow benches/chain_resolve.sp` on the netlist of commit 958fc56
with the two PMOS halves that f94361c then committed (schematic), and `signoff sim
signoff/paucap.toml chain_resolve --corner slow_1p08V_m40C --at temp=125` on commit f94361c
(extracted chain).

Figure: 473 ns on the schematic (455 / 473 ns up / down at 52 pF, 346 / 354 ns at 17.5 pF);
806 ns on the extraction (399 / 806 ns at 52 pF, 392 / 456 ns at 17.5 pF), against 820.8 ns on the
old chain's schematic and no value on its extraction. I1's first pole there is 67 ns (chain_ac.sp at
ss, 1.08 V, 125 C), A0 174.

With the bench's later 2 ns step limit and one injection run for each C_IN, the clean-clone CI run
of commit 3f7e972 read 803.5 ns there.
