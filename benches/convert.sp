Paucap convert: one conversion of an 8 pF bench sensor at C_P = 8 pF
* ============================================================================
* convert.sp : one conversion before trim, code against C_S / fine unit
* ============================================================================
* The conversion ending at 28.5 us is scored. The sense pin is then held for
* the next one, which measures the fine unit by charge on the same array.
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=8p cp=8p mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=29.2u vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=1 tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done) v(qhold) v(vref)
tran 10n 45.2u
set tread = 29u
.include $ROOT/benches/readout.inc
let scored_code = code
set unit_full = 993
set tunit_end = 44.5e-6
.include $ROOT/benches/unit.inc

* result
let code = scored_code
let expected = 8e-12 / (fine_unit_ff * 1e-15)
let error_lsb = abs(code - expected)
print code expected error_lsb fine_unit_ff
.endc
.end
