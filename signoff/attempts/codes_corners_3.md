# codes_corners: attempt 3

Tried: a larger unit cell in both arrays, 3.26 um in place of 3.22 um (2.5 % more area), so that 15 pF falls inside the 993-unit full scale at the bcs corner. The unit at fast must be at least 15 pF / 993 = 15.11 fF, and with the drawn wiring that needs a side of at least 3.24 um.

Run: in a clean clone of commit 6c88923,
`sed -i 's/w=3.22e-6 l=3.22e-6/w=3.26e-6 l=3.26e-6/g' xschem/cdac_fine.sch xschem/ccoarse_unit.sch`,
`sed -i 's/^set ::pc_unit  3.22$/set ::pc_unit  3.26/' layout/common.tcl`, `make all`, then
`signoff sim signoff/paucap.toml codes --corner fast_1p32V_125C`.

Figure: 0.64 LSB at fast (fine unit 15.30 fF; 15 pF reads 980 against 980.45), and 0.62 to 0.88 LSB over the five mismatch samples. The row is met there.

Not adopted: the unit cell's MIM becomes 16.46 fF at typical (16.9 fF with its wiring), where the specification sets 16 fF unit cells, and the LSB at typical grows by 2.5 %. The choice between the specified unit and the 15 pF point at the fast corner belongs to the specification, so the design keeps the 3.22 um cell and the row stays listed.
