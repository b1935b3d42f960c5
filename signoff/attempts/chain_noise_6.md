# chain noise: attempt 6

Budget: as in chain_noise_5.md.

Tried: MN1 with more gate area for its flicker at the same width per length a finger, and
I2's input matched to it: 0.6/0.9 um in three fingers, 0.9/0.9 um in three, 0.8/0.8 um in four, and
0.75/0.9 um in three (adopted, with I2's input one finger of 0.25/0.9 um and its header five units).

Run: the netlist of commit 312b45a with MN1's line edited for each size, `tools/ngrun CORNER
benches/chain_noise.sp` and `benches/chain_ac.sp` at typ, slow and fast; the adopted size is
commit 076b052.

Figure: 0.111 / 0.115 / 0.154 LSB (0.6/0.9 x 3), 0.106 / 0.104 / 0.146 (0.9/0.9 x 3, V_M1 0.476 V at
fast, under its 0.50 V floor with margin), 0.108 / 0.106 / 0.150 (0.8/0.8 x 4, V_M1 0.458 V at fast),
0.105 / 0.113 / 0.148 (0.75/0.9 x 3, V_M1 0.503 / 0.540 / 0.503 V). MN1's flicker falls; the
follower's and MP1's thermal noise stay.
