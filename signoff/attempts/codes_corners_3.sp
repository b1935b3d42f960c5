Paucap codes_corners attempt 3: unit cells of 3.29 um at fast, C_S = 15 pF at C_P = 8 pF
* ============================================================================
* codes_corners_3.sp : one conversion on arrays of larger unit cells
* ============================================================================
* The arrays' netlists with every 3.215 um unit at 3.29 um are written to
* build/attempts/ by the command in codes_corners_3.md. The weight stays 62
* (the ratio does not move) and the offset 0.
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=15p cp=8p mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=29.2u vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=1 tgap=2u tperiod=18u
.include $ROOT/build/xschem/excdrv.spice
.include $ROOT/build/xschem/azsw.spice
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/latch.spice
.include $ROOT/build/attempts/cdac_fine.spice
.include $ROOT/build/attempts/ccoarse_unit.spice
.include $ROOT/benches/converter.inc

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done) v(qhold) v(vref)
tran 10n 45.2u
set tread = 29u
.include $ROOT/benches/readout.inc
let scored_code = code
set tunit_end = 44.5e-6
.include $ROOT/benches/unit.inc
let code = scored_code
let expected = 15e-12 / (fine_unit_ff * 1e-15)
let error_lsb = abs(code - expected)
print code expected error_lsb fine_unit_ff
.endc
.end
