Paucap powerup: first conversion after supplies ramp from 0 V and rst_n releases
* ============================================================================
* powerup.sp : supplies ramped from 0 V, no initial conditions
* ============================================================================
* The supplies ramp linearly to vdd in 10 us, so they are within 1 % at
* 9.9 us; rst_n is released 1 us later, at 10.9 us. start is high from the
* beginning, so the first conversion begun after the release follows the
* 16-clock reset and ends at 38.5 us.
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=8p cp=8p mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=10u trst=10.9u tunit=39.2u vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=1 tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done) v(qhold) v(vref)
tran 10n 55.2u

* the first conversion after release: its done pulse is the first one
meas tran done_at when v(done)=0.5 rise=1
set tread = 39u
.include $ROOT/benches/readout.inc
let scored_code = code
set unit_full = 993
set tunit_end = 54.5e-6
.include $ROOT/benches/unit.inc
let code = scored_code
let scored_conversion = 1
let expected = 8e-12 / (fine_unit_ff * 1e-15)
let error_lsb = abs(code - expected)
print scored_conversion done_at code expected error_lsb fine_unit_ff
.endc
.end
