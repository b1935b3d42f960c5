Paucap cp_shift_edges: code shift as C_P steps from 0 to 16 pF at C_S = 1 and 14 pF
* ============================================================================
* cp_shift_edges.sp : four conversions, sensor and C_P switched in reset
* ============================================================================
* The fixture's sensor is 1 pF; a second 13 pF element with its own 1 kOhm
* joins it to make 14 pF. Each switch closes while the converter idles in
* reset, so one converter, logic run and mismatch draw serve all four codes:
*   1 pF at C_P = 0 (read 29 us), 1 pF at 16 pF (47 us),
*   14 pF at C_P = 0 (65 us), 14 pF at 16 pF (83 us).
* start is low for two clocks after each conversion, so the switch stays
* closed for 4.5 us; each change comes 0.2 us after the switch closes. The
* parasitic follows the sense node through a bench copy while it is off, as
* a real one would sit at that node's voltage.
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=1p cp=0 mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=1 vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=29.2u tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

* bench: 16 pF parasitic on for the second and fourth conversions
Vswp swp 0 PWL(0 0 30.7u 0 30.75u 1 48.7u 1 48.75u 0 66.7u 0 66.75u 1)
Ssp sense cpx swp 0 swcp
Ccpx cpx 0 16p
Ecopy copy 0 sense 0 1
Vpre pre 0 PWL(0 1 30.68u 1 30.69u 0 48.71u 0 48.72u 1 66.68u 1 66.69u 0)
Spre cpx copy pre 0 swcp

* bench: 13 pF more sensor from the third conversion on
Vsws sws 0 PWL(0 0 48.7u 0 48.75u 1)
Rs2 exc plate2 1k
Cs2 plate2 sx 13p
Sss sense sx sws 0 swcp
.model swcp sw vt=0.5 vh=0.1 ron=1k roff=1e13

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done)
tran 10n 83.2u

set tread = 29u
.include $ROOT/benches/readout.inc
let code_1p_cp0 = code
set tread = 47u
.include $ROOT/benches/readout.inc
let code_1p_cp16 = code
set tread = 65u
.include $ROOT/benches/readout.inc
let code_14p_cp0 = code
set tread = 83u
.include $ROOT/benches/readout.inc
let code_14p_cp16 = code

let shift_1p_lsb = abs(code_1p_cp16 - code_1p_cp0)
let shift_14p_lsb = abs(code_14p_cp16 - code_14p_cp0)
let edge_shift_lsb = max(shift_1p_lsb, shift_14p_lsb)
print code_1p_cp0 code_1p_cp16 code_14p_cp0 code_14p_cp16
print shift_1p_lsb shift_14p_lsb edge_shift_lsb
.endc
.end
