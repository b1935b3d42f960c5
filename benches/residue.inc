* ============================================================================
* residue.inc : sensor reading at the last decision of one conversion
* ============================================================================
* Control lines for a conversion deck. $last is the conversion's last clock
* edge in seconds. The reading, in LSB, is the DAC count of the last trial
* (the code with bit 0 set) less the residue at V_X. I1's output gives the
* residue: its move from the auto-zeroed level over its move for one LSB,
* which is the step between the last two trials (the DAC moves by exactly one
* unit between them, up or down). Each level is read 50 ns before the next
* clock edge that moves V_X, where I1 has had longest to settle (its first
* pole is near 280 ns at slow). The code must be 62 x coarse + fine. A
* residue beyond 4 LSB means I1 left its linear range (an input outside the
* full scale, say), and the reading is refused.

let tread = $last + 0.5e-6
set tread = "$&tread"
.include $ROOT/benches/readout.inc
let at_reset = $last - 11.6e-6
let at_trial8 = $last - 1.05e-6
let at_trial9 = $last - 0.05e-6
meas tran out_reset find v(xdut.i1o) at=$&at_reset
meas tran out_trial8 find v(xdut.i1o) at=$&at_trial8
meas tran out_trial9 find v(xdut.i1o) at=$&at_trial9
let per_lsb = abs(out_trial9 - out_trial8)
let residue = (out_reset - out_trial9) / per_lsb
let dac = code + 1 - (code - 2 * floor(code / 2))
let reading = dac - residue
if abs(residue) gt 4
  echo "Error: the residue at the last decision is $&residue LSB, outside I1's linear range"
  quit 1
end
