# Fine unit by charge in the conversion run

Cause: the fine unit was summed from each instance's capacitance by its path, which extraction renames, and it leaves out the drawn wiring. Measuring it by charge met three traps: `meas integ` on a gear run reads 1.4 % low (the dac_units bench had found it); leakage into the held sense node at fast and hot added 0.6 % over the six fine trials; and `meas find` keeps seven digits, too few once the integrator has moved.

Fix: after the scored conversion the sense pin is held at 0.25 V, below every trip point, so the next conversion keeps every trial; a capacitor integrates the hold source's current, its level is read as a 30 ns mean of the raw vector before and after the six fine steps, and the leakage is taken out at the rate of the quiet 0.8 us after the last step. The held conversion must read the code that keeps every trial for the weight and offset in use, or the run stops.
