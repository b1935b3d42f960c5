Paucap sense_window: lowest sense-node voltage of a 14 pF conversion at C_P = 0
* ============================================================================
* sense_window.sp : V_X floor over the trials and the return that follows
* ============================================================================
* The first trial takes V_X lowest: the excitation falls with the sensor at
* its largest in-range value and no parasitic to share the step. The window
* runs from the switch opening (17.0 us) past the DAC plates falling (29.0,
* 29.5 and 30.0 us) and the switch closing (30.5 us).
.param vdd=1.2 vref=1.2 vddd=1.2
.param cs=14p cp=0 mode1=0 mode0=0 tmode=1 mode1b=0 mode0b=0 weight=62 offset=0
.param ramp0=0 tramp=1u trst=1.2u tunit=1 vhold=0.25
.param tstepa=1 dstepa=0 tstepr=1 dstepr=0 tpause=1 tgap=2u tperiod=18u
.include $ROOT/benches/cells.inc
.include $ROOT/benches/converter.inc

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(done) v(sense)
tran 10n 31u
set tread = 29.5u
.include $ROOT/benches/readout.inc
meas tran vx_min_v min v(sense) from=16.9u to=30.8u
meas tran vx_min_at_s min_at v(sense) from=16.9u to=30.8u
meas tran vx_max_v max v(sense) from=16.9u to=30.8u
print code vx_min_v vx_min_at_s vx_max_v
.endc
.end
