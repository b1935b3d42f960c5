* dac_settle
* ============================================================================
* dac_settle.sp : plate settling of fine bit 5 and the coarse unit
* ============================================================================
.param vdd=1.2
.option method=gear reltol=1e-4

.include $ROOT/build/xschem/cdac_fine.spice
.include $ROOT/build/xschem/ccoarse_unit.spice

* logic-like source, two minimum inverters
.subckt logicbuf in out vdd vss
XMP1 n1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN1 n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP2 out n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 out n1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Cw out vss 30f
.ends

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdda 1
Vss vss 0 0

* inputs: low, rise at 100 ns, fall at 600 ns
Vstep step 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
Vlow low 0 0
Xb5 step b5 vdda vss logicbuf
Xcin step cin vdda vss logicbuf
Xlo low lo vdda vss logicbuf

* top plates: V_X with the sensor, pad and rest of the DAC, 32 pF
Vvm vm 0 {0.45*vdd}
Rtf vm topf 100meg
Ctf topf 0 32p
Rtc vm topc 100meg
Ctc topc 0 32p

Xf vdda vss topf b5 lo lo lo lo lo lo cdac_fine
Xc vdda vss topc cin ccoarse_unit

.save v(b5) v(cin) v(vdda) v(xf.bp5) v(xc.bp)

.control
tran 0.05n 1100n

* distance to the rail the plate is driven to
let railf = (time lt 600n) * v(vdda)
let errf = abs(v(xf.bp5) - railf)
let errc = abs(v(xc.bp) - railf)
let bandf = v(vdda)[0] * 0.1 / 32
let bandc = v(vdda)[0] * 0.1 / 62
let vhalf = v(vdda)[0] / 2

meas tran tf_in_r when v(b5)=$&vhalf rise=1
meas tran tf_in_f when v(b5)=$&vhalf fall=1
meas tran tc_in_r when v(cin)=$&vhalf rise=1
meas tran tc_in_f when v(cin)=$&vhalf fall=1
meas tran tf_r when errf=$&bandf fall=last from=100n to=590n
meas tran tf_f when errf=$&bandf fall=last from=600n to=1090n
meas tran tc_r when errc=$&bandc fall=last from=100n to=590n
meas tran tc_f when errc=$&bandc fall=last from=600n to=1090n

let fine_b5_rise_ns = (tf_r - tf_in_r) * 1e9
let fine_b5_fall_ns = (tf_f - tf_in_f) * 1e9
let coarse_rise_ns = (tc_r - tc_in_r) * 1e9
let coarse_fall_ns = (tc_f - tc_in_f) * 1e9
let fine_b5_settle_ns = (fine_b5_rise_ns gt fine_b5_fall_ns) * fine_b5_rise_ns + (fine_b5_rise_ns le fine_b5_fall_ns) * fine_b5_fall_ns
let coarse_settle_ns = (coarse_rise_ns gt coarse_fall_ns) * coarse_rise_ns + (coarse_rise_ns le coarse_fall_ns) * coarse_fall_ns
print fine_b5_rise_ns fine_b5_fall_ns coarse_rise_ns coarse_fall_ns
print fine_b5_settle_ns coarse_settle_ns
.endc
.end
