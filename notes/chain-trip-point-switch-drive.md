# Chain: cp_shift grew with C_P at slow, from the switch's gate drive

With the new I1 first drawn (MN1 0.4/0.6 um in two fingers), cp_shift at
ss, 1.08 V, -40 C read 1 LSB at 16 pF and 3 LSB at 32 pF (0 on the old chain),
on the schematic. I2's trip point referred to V_X (chain_ac.sp) explained
0.3 LSB of it. A run of the cp_shift deck with V_X, i1o and the held gates
saved showed the rest: at the end of each reset i1o stood 0.24 V above V_X and
V_X still crept up by about 1 mV/us, 20 mV short of V_M1 (0.594 V). The reset
switch is an NMOS T-switch with its gate at vdda: 1.08 - 0.59 = 0.49 V is
below its threshold there, and it carried tens of nA, which could not charge
C_IN in the 4.5 us reset; the larger C_P, the larger the charge left behind.
Fix: MN1 0.75/0.9 um in three fingers (W/L 0.28 a finger) lowers V_M1 to
0.503 / 0.540 / 0.502 V (typ / slow / fast), 54 mV lower at slow, still 22 mV
above the fast floor of 0.25 vref + 0.15 V. cp_shift at slow then read
0 / 0 LSB at 16 / 32 pF on the extracted chain. I2's input followed: one
finger of MN1 (0.25/0.9 um), its header five units, so its trip point is
within 2 / 13 / 22 mV of V_M1 (typ / slow / fast).
