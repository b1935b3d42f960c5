Paucap energy: all supplies over one conversion at C_S = 15 pF, C_P = 16 pF
* ============================================================================
* energy.sp : energy per conversion from both supplies
* ============================================================================
* The window is the 16 clocks of the first conversion: its last four reset
* clocks (12.5-16.5 us), the switch opening, ten trials and the code update.
.param vdd=1.2
.param cs=15p cp=16p mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done) i(vdda) i(vddd) v(vdda_s)
tran 10n 29.2u
set tread = 29u
.include $ROOT/benches/readout.inc

* supplies deliver -i(v) at v(vdda_s)
meas tran charge_a integ i(vdda) from=12.5u to=28.5u
meas tran charge_d integ i(vddd) from=12.5u to=28.5u
meas tran supply find v(vdda_s) at=20u
let energy_nj = -(charge_a + charge_d) * supply * 1e9
let energy_analog_nj = -charge_a * supply * 1e9
let energy_logic_buffers_nj = -charge_d * supply * 1e9
print code fine_unit_ff energy_nj energy_analog_nj energy_logic_buffers_nj
.endc
.end
