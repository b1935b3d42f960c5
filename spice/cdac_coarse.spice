* ============================================================================
* cdac_coarse.spice : 4-bit coarse array of 62-unit cells
* ============================================================================

* Each cell is its own instance with its own driver, so every unit draws its
* own mismatch and the bits see identical local loads.
.subckt cdac_coarse vref vss top bc3 bc2 bc1 bc0

* bit 3: 8 cells
XB3_0 vref vss top bc3 ccoarse_unit
XB3_1 vref vss top bc3 ccoarse_unit
XB3_2 vref vss top bc3 ccoarse_unit
XB3_3 vref vss top bc3 ccoarse_unit
XB3_4 vref vss top bc3 ccoarse_unit
XB3_5 vref vss top bc3 ccoarse_unit
XB3_6 vref vss top bc3 ccoarse_unit
XB3_7 vref vss top bc3 ccoarse_unit

* bit 2: 4 cells
XB2_0 vref vss top bc2 ccoarse_unit
XB2_1 vref vss top bc2 ccoarse_unit
XB2_2 vref vss top bc2 ccoarse_unit
XB2_3 vref vss top bc2 ccoarse_unit

* bit 1: 2 cells
XB1_0 vref vss top bc1 ccoarse_unit
XB1_1 vref vss top bc1 ccoarse_unit

* bit 0: 1 cell
XB0_0 vref vss top bc0 ccoarse_unit

.ends cdac_coarse
