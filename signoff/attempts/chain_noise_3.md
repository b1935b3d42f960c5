# chain noise: attempt 3

Budget: input noise <= 0.1 LSB rms at 52 pF (chain_noise.sp, noise_lsb, a .noise estimate).

Tried: Final design with I1's header gate behind a 4 MOhm rhigh and 1 pF MIM, so the reference's noise is filtered above 40 kHz.

Run: `tools/ngrun typ build/chain_work/chain_noise_Q.sp build/chain_work/q1/chain_noise_Q_typ`

Figure: 0.311 LSB at typ: the reference is not the main source. Not broken down by device; the NMOS input's area (0.12 um^2, set by the vx leakage budget) makes its flicker noise the likely one.
