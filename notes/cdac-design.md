# cdac-design : fine array, coarse unit and their drivers

## 1. Unit capacitor

Both arrays are built from one cap_cmim unit, 3.215 x 3.215 um (5 nm grid), each a separate
instance with its top plate (c0, PLUS) on `top` and its bottom plate (c1, MINUS) on a driven node.
At typical the area term is 15.504 fF and the edge term 0.514 fF. The cap corners scale only the
area term, and the model's TC1/TC2 move the value by -232 ppm at -40 C and +372 ppm at 125 C.
The table below gives the unit as the simulator holds it (`dac_units`, no mismatch).

| Corner | Passives, temperature | Unit (fF) | Pedestal (fF) | Pedestal / unit |
|---|---|---|---|---|
| typ  | typ, 27 C  | 16.0187 | 8.0231 | 0.5009 |
| slow | wcs, -40 C | 17.5651 | 8.7871 | 0.5003 |
| fast | bcs, 125 C | 14.4734 | 7.2594 | 0.5016 |

At 27 C the unit is 17.569 fF at wcs and 14.468 fF at bcs.

## 2. cdac_fine

Ports `vdda vss top b5 b4 b3 b2 b1 b0 ped`. Bit k has 2^k units named `XUk_0` to `XUk_(2^k-1)`
on plate node `bpk`; the pedestal `XUP` (2.26 x 2.26 um) sits on `bpp`. The 63 units and the
pedestal fill an 8 x 8 core in common centroid: one 4 x 4 quadrant holds 8, 4, 2 and 1 units of
bits 5 to 2, mirrored about both axes, and the four centre cells hold bit 1 (twice), bit 0 and
the pedestal. A ring of 36 dummies (`XUD0` to `XUD35`, plates on vss) closes the 10 x 10 grid.
The schematic draws this placement.

Each plate has its own two-inverter driver, so an input high puts the plate at vdda. Bit 5 ends in
1 um / 2 um devices, bit 4 in 0.5 / 1 um, bit 3 in 0.3 / 0.6 um, and the rest are minimum size.
Estimated wire loads (cparasitic, to vss) are 36, 20, 12, 8, 5 and 3 fF on bp5 to bp0, 3 fF on
bpp and 28 fF on top.

## 3. ccoarse_unit

Ports `vdda vss top in`. It holds 62 units `XU0` to `XU61` on the plate `bp`, with one driver
(0.3 / 0.6 um, then 2 / 4 um with two fingers) and no dummies. Wire loads are 40 fF on bp and
15 fF on top.

## 4. Figures

Every figure below is from the schematic netlists, without mismatch. `dac_units` measures by
charge and `dac_settle` times the plates from the input's 50 % crossing.

| Figure | typ | slow | fast | Budget | Deck |
|---|---|---|---|---|---|
| fine full scale (fF) | 1009.180 | 1106.601 | 911.823 | | dac_units |
| fine unit (fF) | 16.0187 | 17.5651 | 14.4734 | | dac_units |
| coarse unit (fF) | 993.162 | 1089.036 | 897.351 | | dac_units |
| coarse / mean fine unit | 62.00000 | 62.00000 | 62.00007 | 62 +- 0.01 | dac_units |
| bit 5 plate within 0.1/32 vdda (ns) | 4.1 | 6.2 | 2.9 | 60 | dac_settle |
| coarse plate within 0.1/62 vdda (ns) | 4.2 | 6.3 | 2.9 | 60 | dac_settle |
| capacitance on top, cdac_fine (fF) | 1621.9 | 1778.5 | 1465.4 | | dac_units |
| capacitance on top, ccoarse_unit (fF) | 1008.2 | 1105.5 | 910.9 | | dac_units |

Dummies and wiring on the input node, for cdac_fine and the 16 coarse cells together, come to
845 fF at typ, 927 fF at slow and 762 fF at fast.

The charge figures agree with the sum of the capacitances that ngspice holds for each instance to
within 0.1 ppm at typ and slow (pedestal 10 ppm). At fast every figure reads 21 ppm low, because
leakage at 125 C leaves the plates 6 uV under vdda and 21 uV over vss. The ratio does not move.
The kit's mismatch (`dac_units`, typ, seeds 1 to 5) gives ratios of 62.021, 62.031, 61.902,
61.965 and 61.933, against a sigma of about 0.035 expected from 0.31 % per unit.

Each input is about 1.8 fF (b5, in) or 0.9 fF (the others). The two cells idle at 0.6 nA at typ
and 150 nA at fast, 125 C, taken from a transient.

## 5. Reading each instance's capacitance

After an analysis (an `op` is enough), a deck can read the value that ngspice uses, mismatch and
temperature included:

```
print @c.xf.xu5_0.c1[capacitance]
```

`xf` is the cell's instance, `xu5_0` the unit, and `c1` the capacitor inside the kit's cap_cmim.
With `cap_typ_mismatch` every instance holds its own draw. Before any analysis the same
expression reads 0 without an error, and a wrong name sets no vector, so a summing loop must count
the instances it found (`dac_units` does). The names hold for the schematic netlists only.
