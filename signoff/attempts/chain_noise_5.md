# chain noise: attempt 5

Budget: input noise <= 0.1 LSB rms at 52 pF (chain_noise.sp, noise_lsb, a .noise estimate with
the auto-zero's own weighting, worse of the first and the last decision).

Tried: I1 on a rail held by a flipped voltage follower (the shunt-held rail of the Paucap design
review, section H1), its PMOS input through CCP with a sampled gate, its NMOS input MN1 0.4/0.6 um
in two fingers, the follower's sink MIF 8/4 um in eight fingers.

Run: on commit 312b45a, `make netlist`, then `tools/ngrun CORNER benches/chain_noise.sp` at typ, slow
and fast, with the held gates of benches/chain_held.inc on 1 TH and the band from 100 Hz (the bench
as on commit 076b052; with 1 MH and from 1 Hz it read 10 LSB, see notes/chain-noise-bench-hold.md).

Figure: 0.134 / 0.120 / 0.158 LSB (typ / slow / fast), against 0.298 / 0.275 / 0.388 for the old
chain. A per-device .noise breakdown of I1's open-loop output over 10 kHz to 10 MHz at typ: the
follower MF 4.1 mV (its gate-referred noise stands on a1), MP1 3.7, MN1 3.4 (3.1 of it flicker),
MIF 2.2, of 7.3 mV in all; at fast the same order.
