Paucap codes_corners attempt 2: weight 64 at fast, C_S = 12 pF and 15 pF at C_P = 8 pF
* ============================================================================
* codes_corners_2.sp : two conversions with the weight pin at 64
* ============================================================================
* 64 is the largest weight for which 15 coarse units and a full fine code
* still fit the 10-bit code (15 x 64 + 63 = 1023). A 3 pF element joins the
* 12 pF sensor in the reset between the conversions (reads at 29 and 47 us).
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=12p cp=8p mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=64 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=1 vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=29.2u tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

Vsws sws 0 PWL(0 0 30.7u 0 30.75u 1)
Rs2 exc plate2 1k
Cs2 plate2 sx 3p
Sss sense sx sws 0 swcp
.model swcp sw vt=0.5 vh=0.1 ron=1k roff=1e13

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done)
tran 10n 47.2u
set tread = 29u
.include $ROOT/benches/readout.inc
let code_12p = code
set tread = 47u
.include $ROOT/benches/readout.inc
let code_15p = code
print code_12p code_15p
.endc
.end
