# cdac-meas-integ : charge by meas integ was inexact

The first `dac_units` integrated the top-plate source current with `meas tran ... integ` in a run
with `method=gear`. At typ it read the fine full scale 0.05 % low, the coarse unit 0.1 % low and
the pedestal 1.4 % low (7.913 fF against the model's 8.023 fF), so the ratio came out as 61.970.
With `method=trap` the errors fell to 0.02-0.07 % but did not vanish.

Cause: `meas integ` applies the trapezoidal rule to the saved points, while the simulator formed
the currents with its own (gear) discretisation, so the two disagree across every fast edge.

Fix: the current is copied by a CCCS into a 1 nF capacitor. The capacitor is discretised by the
same method and steps as the array, so its voltage follows the charge exactly. The bench now
matches the model's sum to 0.1 ppm at typ (`dac_units`, typ).
