Paucap energy: all supplies over one conversion at C_S = 15 pF, C_P = 16 pF
* ============================================================================
* energy.sp : energy per conversion from vdda, vref and vddd
* ============================================================================
* The window is one whole 16-clock period, 14.6-30.6 us: the end of the reset,
* the switch opening at 17.0 us, the excitation falling at 17.5 us, ten
* trials, the excitation returning at 28.5 us, the DAC plates falling at
* 29.0, 29.5 and 30.0 us and the switch closing at 30.5 us.
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=15p cp=16p mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=1 vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=1 tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done)
+ i(vdda) i(vref) i(vddd) v(vdda_s) v(vref_s) v(vddd_s)
tran 10n 30.8u
set tread = 29u
.include $ROOT/benches/readout.inc

* each supply delivers -i(v) at its source voltage
meas tran charge_a integ i(vdda) from=14.6u to=30.6u
meas tran charge_r integ i(vref) from=14.6u to=30.6u
meas tran charge_d integ i(vddd) from=14.6u to=30.6u
meas tran level_a find v(vdda_s) at=20u
meas tran level_r find v(vref_s) at=20u
meas tran level_d find v(vddd_s) at=20u
let energy_vdda_nj = -charge_a * level_a * 1e9
let energy_vref_nj = -charge_r * level_r * 1e9
let energy_vddd_nj = -charge_d * level_d * 1e9
let energy_nj = energy_vdda_nj + energy_vref_nj + energy_vddd_nj
print code energy_nj energy_vdda_nj energy_vref_nj energy_vddd_nj
.endc
.end
