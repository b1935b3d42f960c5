# chain noise: attempt 1

Budget: input noise <= 0.1 LSB rms at 52 pF (chain_noise.sp, noise_lsb, a .noise estimate).

Tried: Header node held by MOS capacitors.

Run: `tools/ngrun typ benches/chain_noise.sp build/chain_work/base/chain_noise_typ`

Figure: 0.312 / 0.262 / 0.379 LSB (typ / slow / fast).
