* ============================================================================
* unit.inc : fine unit by charge, from a conversion with the sense pin held
* ============================================================================
* From tunit on, the fixture holds the sense pin at vhold, below every trip
* point, so each trial of the next conversion is kept and each plate rises
* into the hold source. The fine unit is the charge of the six fine trials
* over 63 units and the vref swing. tunit_end is that conversion's last
* clock edge in seconds: the fine trials step at the six edges before it.
* unit_full is the code of that conversion with every trial kept.
* Leakage into the held node (some nA at fast and hot) is taken out at the
* rate seen in the quiet 0.8 us after the last fine step.

* a trial dropped would leave its charge out
let tread_unit = $tunit_end + 0.5e-6
set tread = "$&tread_unit"
.include $ROOT/benches/readout.inc
let unit_code = code
if unit_code ne $unit_full
  echo "Error: the unit conversion read $&unit_code, not $unit_full: a trial was dropped"
  quit 1
end

let fine_from = $tunit_end - 6.1e-6
let fine_to = $tunit_end - 0.1e-6
let quiet_from = $tunit_end - 0.9e-6

* levels in full precision, averaged over the quiet 30 ns before each time
* (a meas result keeps seven digits, too few once the integrator has moved)
let window_from = (time gt fine_from - 30e-9) * (time le fine_from)
let window_quiet = (time gt quiet_from - 30e-9) * (time le quiet_from)
let window_to = (time gt fine_to - 30e-9) * (time le fine_to)
let charge_from = mean(v(qhold) * window_from) / mean(window_from)
let charge_quiet = mean(v(qhold) * window_quiet) / mean(window_quiet)
let charge_to = mean(v(qhold) * window_to) / mean(window_to)
meas tran vref_level avg v(vref) from=$&fine_from to=$&fine_to
let leakage_fc = (charge_to - charge_quiet) * 1e6 * 6 / 0.8
let fine_unit_ff = ((charge_to - charge_from) * 1e6 - leakage_fc) / (63 * vref_level)
