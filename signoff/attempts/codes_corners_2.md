# codes_corners: attempt 2

Tried: the weight pin at 64 in place of the trimmed 62, the largest weight for which 15 coarse units and a full fine code still fit the 10-bit code (15 x 64 + 63 = 1023), so that the 15 pF point can read above 993 at the fast corner. The change is the patch `codes_corners_2.patch` beside this record, applied to the codes bench.

Run: in a clean clone of commit 6c88923 with the patch and the unit check of commit dcf118a, `signoff sim signoff/paucap.toml codes --corner fast_1p32V_125C --samples 0`.

Figure: 23.73 LSB at fast. The 15 pF point reads 1023 against 1004.09 (18.9 LSB), and every other point reads high by 2/62 of its coarse part (12 pF: 827 against 803.27). The DAC itself still balances at most 993 units, so no weight brings 15 pF into range; a wrong weight only adds a gain error.
