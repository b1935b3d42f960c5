# cdac-design : fine array, coarse unit and their drivers

## 1. Unit capacitor

Both arrays are built from one cap_cmim unit, 3.22 x 3.22 um (a centred square on the 5 nm grid,
cdac-unit-grid), each a separate instance with its top plate (c0, PLUS) on `top` and its bottom
plate (c1, MINUS) on a driven node. At typical the area term is 15.553 fF and the edge term
0.515 fF (16.068 fF). The cap corners scale only the area term, and the model's TC1/TC2 move the
value by -232 ppm at -40 C and +372 ppm at 125 C. The drawn wiring from top plate to bottom
plate adds 0.42 fF to each unit; the pedestal, 2.19 x 2.19 um (7.54 fF of MIM and 0.70 fF of
wiring), is half of the drawn unit (cdac-pedestal-wiring).

## 2. cdac_fine

Ports `vref vss top b5 b4 b3 b2 b1 b0 ped`. Bit k has 2^k units named `XUk_0` to `XUk_(2^k-1)`
on plate node `bpk`; the pedestal `XUP` sits on `bpp`. The 63 units and the pedestal fill an
8 x 8 core in common centroid: one 4 x 4 quadrant holds 8, 4, 2 and 1 units of bits 5 to 2,
mirrored about both axes, and the four centre cells hold bit 1 (twice), bit 0 and the pedestal.
A ring of 36 dummies (`XUD0` to `XUD35`, both plates on vss) closes the 10 x 10 grid. The
schematic draws this placement, and the layout follows it cell for cell.

Each plate has its own two-inverter driver on vref, so an input high puts the plate at vref. Bit
5 ends in 1 um / 2 um devices, bit 4 in 0.5 / 1 um, bit 3 in 0.3 / 0.6 um, and the rest are
minimum size. The schematic carries no wire loads: the extracted netlist brings them.

## 3. ccoarse_unit

Ports `vref vss top in`. It holds 62 units `XU0` to `XU61` on the plate `bp`, with one driver
(0.3 / 0.6 um, then 2 / 4 um with two fingers), in the same 10 x 10 grid: the core's two left
corners and the ring hold 38 dummies (`XUD0` to `XUD37`, both plates on vss). Every coarse unit
of the converter (15 in cdac_coarse, the test unit) is an instance of this one drawn cell.

## 4. Layout

`layout/ccoarse_unit.tcl` and `layout/cdac_fine.tcl` draw the cells from the procedures of
`layout/common.tcl`; `make layout` writes build/layout/CELL.gds.

- Unit cell, pitch 4.72 um: the kit's cap_cmim (Metal5 plate 4.42 um, 0.3 um between plates),
  a via4 at the plate's lower right corner, a metal4 stub across the plate and one via3 from the
  stub down to the metal3 track of the plate's net. Each column has one track for each net that
  it holds, under the plates; the plates shield them from the top plate.
- Top plate: each row's units are joined by a TopMetal1 stripe 2.82 um wide (the generator's top
  plate); a TopVia2 over the second-last column takes each row up to a TopMetal2 spine, the `top`
  port. The dummies' TopMetal1 forms one ring on vss (a TopVia1 stack at the lower left), so no
  dummy loads the input node. Nothing crosses the gaps between plates under a stripe.
- Identical neighbours: every unit faces a unit or a dummy of the same outline. A unit at the
  core's edge misses the stripe over one plate margin (about 0.16 fF, inferred from the ratio); both cores have 32 such
  sides, so the ratio moves by 32 x 0.16 / (63 x 16.5) = -0.005, as measured.
- Below the grid, metal2 buses (one a net) collect the tracks; each driver's plate node rises on
  metal3 in a gap between columns to its bus. Drivers: NMOS on a substrate tap strip under the
  vss rail, PMOS under the vref rail in one n-well, devices without guard rings
  (layout-mos-guard-psd); inputs are metal3 pins at the bottom edge.

## 5. Figures

`dac_units` measures by charge; the settling benches time the charge into the top plate from the
input's 50 % crossing to within 0.1 fine unit of its final value. No mismatch.

| Figure | typ | slow | fast | Budget | Deck, netlist |
|---|---|---|---|---|---|
| fine unit (fF) | 16.0678 | 17.6190 | 14.5176 | | dac_units, schematic |
| coarse / mean fine unit | 62.00000 | 62.00000 | 62.00006 | 62 +- 0.01 | dac_units, schematic |
| pedestal / unit | 0.4695 | 0.4689 | 0.4703 | | dac_units, schematic |
| fine unit (fF) | 16.4895 | 18.0407 | 14.9393 | | dac_units, extracted |
| coarse unit (fF) | 1022.27 | 1118.44 | 926.16 | | dac_units, extracted |
| coarse / mean fine unit | 61.9950 | 61.9955 | 61.9946 | 62 +- 0.01 | dac_units, extracted |
| pedestal / unit | 0.4999 | 0.4967 | 0.5038 | | dac_units, extracted |
| capacitance on top, cdac_fine (fF) | 1061.6 | 1160.0 | 963.2 | | dac_units, extracted |
| capacitance on top, ccoarse_unit (fF) | 1036.6 | 1132.7 | 940.5 | | dac_units, extracted |
| bit 5 within 0.1 unit (ns) | 3.64 to 7.92 over the corners | | | 60 | dac_fine_settle, extracted |
| coarse unit within 0.1 unit (ns) | 3.38 to 7.15 over the corners | | | 60 | dac_coarse_settle, extracted |

On the schematics the pedestal reads 0.47 unit, since its 0.70 fF of wiring is drawn, not
estimated. The input node carries 1.06 pF from cdac_fine and 1.04 pF from each coarse cell at typ
(17.65 pF for the fine cell and the 16 coarse cells), against 17.75 pF on the earlier schematics
with estimated wiring. The kit's mismatch (`dac_units`, typ, seeds 1 to 5, schematics before the
layout) gave ratios of 62.021, 62.031, 61.902, 61.965 and 61.933, against a sigma of about 0.035
expected from 0.31 % per unit.

Each input is about 1.8 fF (b5, in) or 0.9 fF (the others). The two cells idle at 0.6 nA at typ
and 150 nA at fast, 125 C, taken from a transient (schematics).

## 6. Reading each instance's capacitance

On the schematic netlists, after an analysis (an `op` is enough), a deck can read the value that
ngspice uses, mismatch and temperature included: `print @c.xf.xu5_0.c1[capacitance]`. An
extracted netlist names its devices X0, X1 ... and keeps the wiring apart, so no bench relies on
these names (cdac-units-by-name).
