# End of conversion: V_X dipped as the DAC plates fell

Cause: with exc, ped and test returned at the code edge and every DAC plate falling half a clock later, V_X still fell to -0.025 V at fast with a 14 pF sensor and no C_P (sense_window). The sensor's charge comes through its 1 kOhm series resistance, so for the first 10 ns a fast plate edge moves V_X as if the sensor were absent. Closing the switch together with the plates made it worse (0.11 V at typ): I1, whose input had sat near 1 V, sank hard through the switch before the plates fell.

Fix: the plates fall in three groups half a clock apart (coarse bit 3; bits 2 and 1; bit 0 and the fine bits), each smaller than what V_X can absorb from where the previous one left it, and the switch closes half a clock after the last. The dip at the return left the sense_window figure; the reset between conversions is 2.5 clocks.
