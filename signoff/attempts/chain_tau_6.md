# chain time constant: attempt 6

Budget: as in chain_tau_4.md.

Tried: RL at 12 legs in place of 20 (about 0.66 MOhm), so that R_out C_out falls toward the window.

Run: the netlist of commit f94361c with XRL's b = 11, `tools/ngrun CORNER benches/chain_ac.sp` and
`benches/chain_noise.sp` at typ, slow and fast, and `NGRUN_TEMP=125 tools/ngrun slow
benches/chain_resolve.sp`.

Figure: first pole 76.4 / 56.9 / 46.3 ns (typ / slow / fast); A0 140 / 164 / 82.5, under 100 at
fast; noise 0.113 / 0.128 / 0.139 LSB (against 0.0999 / 0.112 / 0.125); resolution at ss, 1.08 V,
125 C 398 ns on the schematic (473 ns as drawn). Not adopted: it gives up A0 at fast and the noise
for a time constant still outside the window at typ and slow. The window, A0 >= 100 and the noise
pull against each other: from the measured gm and C_out at slow (178.5 uS, 70.4 fF), R_out within
100 / gm and 48 ns / C_out is 0.56-0.68 MOhm, and the noise band widens as the time constant falls.
