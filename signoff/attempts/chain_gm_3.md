# chain gm: attempt 3

Budget: I1 transconductance >= 120 uS at every corner (chain_ac.sp, gm_us at 100 Hz and gm_3mhz_us).

Tried: Final design (header 11 units, shunt replica taking half of it).

Run: `tools/ngrun slow benches/chain_ac.sp build/chain_work/fin/chain_ac_slow`

Figure: gm = 106 / 87.5 / 114 uS at 100 Hz and 107 / 88 / 115 uS at 3 MHz. The shunt replica holds the header node with about a third of the PMOS input's conductance, so the PMOS input adds only a third of its gm; a capacitor on that node gave the rest above 10 MHz but stored the previous trial (notes/chain-header-node-memory.md).
