# codes_corners: attempt 1

Row: worst |code - C_S / fine unit| over C_S = 1, 4, 8, 12, 15 pF at C_P = 8 pF, after trim, at most 2 LSB at every corner.

Analysis: the converter's full scale is 15 coarse units of 62 and 63 fine units, 993 fine units. The kit's bcs capacitor corner (the fast corner) lowers only the MIM area term, by 10 %; the perimeter term and the drawn wiring stay. On the extracted arrays the fine unit by charge is 14.94 fF at fast, so 15 pF is 1004 units and lies above full scale, while the other four points are in range. The 15 pF point then reads 993, about 11 LSB low, whatever the chain or the trim does. At typ (16.49 fF) and slow (18.04 fF) 15 pF is in range.

Tried: the design as drawn, both arrays extracted, trim at 1.2 V and 27 C.

Run: `signoff sim signoff/paucap.toml codes --corner fast_1p32V_125C` in a clean clone of commit 6c88923.

Figure: 11.09 LSB at fast (code 993 against 1004.09 at 15 pF); the other four points within 1.06 LSB (`codes_in_range`). With the five mismatch samples drawn at fast: 10.01 to 11.62 LSB, and 1.03 to 1.13 LSB for the in-range points.
