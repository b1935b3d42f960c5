Paucap cp_shift: code shift as C_P steps from 0 to 16 and 32 pF at C_S = 8 pF
* ============================================================================
* cp_shift.sp : three conversions, C_P switched in between, before trim
* ============================================================================
* C_P is switched onto the sense pin while the converter idles in reset, so
* one converter, one logic run and one mismatch draw serve all three codes.
* start is low for two clocks after each conversion, so the switch stays
* closed for 4.5 us; each parasitic joins 0.2 us after the switch closes.
* A real parasitic always sits at the sense node's voltage, so each switched
* one follows the sense node through a bench copy until it joins; an
* uncharged 16 pF pulled V_X 0.19 V low, which the switch, near threshold at
* slow and cold, took longer than the reset to recover.
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=8p cp=0 mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=1 vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=29.2u tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

* bench: two 16 pF parasitics closed onto sense in reset
Vsw16 sw16 0 PWL(0 0 30.7u 0 30.75u 1)
Vsw32 sw32 0 PWL(0 0 48.7u 0 48.75u 1)
Ssw16 sense cp16 sw16 0 swcp
Ssw32 sense cp32 sw32 0 swcp
Ccp16 cp16 0 16p
Ccp32 cp32 0 16p
.model swcp sw vt=0.5 vh=0.1 ron=1k roff=1e13

* copies of the sense node, one each until the joins
Ecopy copy 0 sense 0 1
Vpre16 pre16 0 PWL(0 1 30.68u 1 30.69u 0)
Vpre32 pre32 0 PWL(0 1 48.68u 1 48.69u 0)
Spre16 cp16 copy pre16 0 swcp
Spre32 cp32 copy pre32 0 swcp

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done)
tran 10n 65.2u

* codes at C_P = 0, 16 and 32 pF
set tread = 29u
.include $ROOT/benches/readout.inc
let code_cp0 = code
set tread = 47u
.include $ROOT/benches/readout.inc
let code_cp16 = code
set tread = 65u
.include $ROOT/benches/readout.inc
let code_cp32 = code

let shift_lsb = abs(code_cp16 - code_cp0)
let shift32_lsb = abs(code_cp32 - code_cp0)
print code_cp0 code_cp16 code_cp32
print shift_lsb shift32_lsb
.endc
.end
