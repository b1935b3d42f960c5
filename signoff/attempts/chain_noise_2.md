# chain noise: attempt 2

Budget: input noise <= 0.1 LSB rms at 52 pF (chain_noise.sp, noise_lsb, a .noise estimate).

Tried: Final design, no capacitors.

Run: `tools/ngrun typ benches/chain_noise.sp build/chain_work/fin2/chain_noise_typ` (and slow, fast)

Figure: 0.290 / 0.268 / 0.393 LSB (typ / slow / fast): 107, 89 and 160 uV rms against 37 uV.
