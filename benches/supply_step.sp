Paucap supply_step: last residue moved by a 2 mV step on vdda, and on vref
* ============================================================================
* supply_step.sp : four conversions of 14 pF at C_P = 16 pF
* ============================================================================
* Four conversions, back to back. The first (ends 28.5 us) follows the long
* reset after rst_n and only settles the chain; the second (ends 44.5 us) is
* the reference. vdda steps by 2 mV just after the switch opens for the third
* (49.05 us), and vref by 2 mV just after the excitation falls for the fourth
* (65.55 us); each step lasts to the end of its conversion. The first
* conversion once stood as the reference: at ss, -40 C it reads 0.81 LSB
* apart from the second with no step at all (first_to_second_lsb), since the
* chain's sampled bias is still settling from its start-up there, which the
* powerup row judges.
*
* The figure is the sensor reading at the last decision, in LSB (residue.inc),
* with one LSB step of I1's output for all four conversions: the largest of
* their four, since a trial-8 level near the rail compresses the step (at
* slow it read 0.18 V in one conversion and 0.27 V in the other two).
* 14 pF is the largest sensor in range at every corner: 15 pF lies above the
* full scale at fast, where I1 saturates and no residue can be read.
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=14p cp=16p mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=1 vhold=0.25
.param tstepa=49.05u dstepa=2m tstepr=65.55u dstepr=2m tpause=1 tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done) v(xdut.i1o) v(vref)
tran 10n 77.2u

let dacs = vector(4)
let resets = vector(4)
let lasts = vector(4)
let steps = vector(4)
let conversion = 0
while conversion lt 4
  let last = 28.5e-6 + 16e-6 * conversion
  set last = "$&last"
  .include $ROOT/benches/residue.inc
  let dacs[conversion] = dac
  let resets[conversion] = out_reset
  let lasts[conversion] = out_trial9
  let steps[conversion] = per_lsb
  print code per_lsb residue reading
  let conversion = conversion + 1
end

let per_lsb_common = vecmax(steps)
let residues = (resets - lasts) / per_lsb_common
let readings = dacs - residues
if vecmax(abs(residues)) gt 4
  echo "Error: a residue of the common step lies outside I1's linear range"
  quit 1
end

meas tran vref_level find v(vref) at=20u
let dvm_lsb = abs(readings[2] - readings[1])
let dvm_vref_lsb = abs(readings[3] - readings[1])
let dvm_vref_expected_lsb = (readings[1] + 62) * 2e-3 / vref_level
let first_to_second_lsb = abs(readings[1] - readings[0])
let reading_ref = readings[1]
let reading_vdda = readings[2]
let reading_vref = readings[3]
print per_lsb_common reading_ref reading_vdda reading_vref first_to_second_lsb
print dvm_lsb dvm_vref_lsb dvm_vref_expected_lsb
.endc
.end
