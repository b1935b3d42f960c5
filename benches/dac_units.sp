* dac_units
* ============================================================================
* dac_units.sp : fine and coarse unit capacitance by charge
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

* steps: fine bits at 100 ns, pedestal at 400 ns, coarse unit at 700 ns
Vsf sf 0 PULSE(0 {vdd} 100n 1n 1n 10u 20u)
Vsp sp 0 PULSE(0 {vdd} 400n 1n 1n 10u 20u)
Vsc sc 0 PULSE(0 {vdd} 700n 1n 1n 10u 20u)
Xb5 sf b5 vdda vss logicbuf
Xb4 sf b4 vdda vss logicbuf
Xb3 sf b3 vdda vss logicbuf
Xb2 sf b2 vdda vss logicbuf
Xb1 sf b1 vdda vss logicbuf
Xb0 sf b0 vdda vss logicbuf
Xbp sp ped vdda vss logicbuf
Xbc sc cin vdda vss logicbuf

* top plates held near V_M; the source currents carry the charge
* A last 100 mV step on each top plate, all bottom plates held, gives the
* whole capacitance on top, dummies and wiring included.
Vtf topf 0 PWL(0 {0.45*vdd} 1000n {0.45*vdd} 1001n {0.45*vdd+0.1})
Vtc topc 0 PWL(0 {0.45*vdd} 1000n {0.45*vdd} 1001n {0.45*vdd+0.1})

* charge integrators, 1 mV per pC
* The integrating capacitor shares the simulator's own discretisation, so its
* voltage is the charge exactly; meas integ on a gear run is off by up to 1.4 %.
Fqf 0 qf Vtf 1
Cqf qf 0 1n
Rqf qf 0 1t
Fqc 0 qc Vtc 1
Cqc qc 0 1n
Rqc qc 0 1t

Xf vdda vss topf b5 b4 b3 b2 b1 b0 ped cdac_fine
Xc vdda vss topc cin ccoarse_unit

.save v(vdda) v(qf) v(qc)

.control
tran 0.1n 1200n

* settled levels, averaged in full precision over 30 ns before each step
* (meas results carry seven digits only, too few for the pedestal)
let w0 = (time gt 60n) * (time lt 90n)
let w1 = (time gt 360n) * (time lt 390n)
let w2 = (time gt 660n) * (time lt 690n)
let w3 = (time gt 960n) * (time lt 990n)
let w4 = (time gt 1160n) * (time lt 1190n)
let qf0 = mean(v(qf) * w0) / mean(w0)
let qf1 = mean(v(qf) * w1) / mean(w1)
let qf2 = mean(v(qf) * w2) / mean(w2)
let qc2 = mean(v(qc) * w2) / mean(w2)
let qc3 = mean(v(qc) * w3) / mean(w3)
let qf4 = mean(v(qf) * w4) / mean(w4)
let qc4 = mean(v(qc) * w4) / mean(w4)
let swf = mean(v(vdda) * w1) / mean(w1)
let swp = mean(v(vdda) * w2) / mean(w2)
let swc = mean(v(vdda) * w3) / mean(w3)

* plates swing from vss (0 V) to vdda
let fine_fs_ff = (qf1 - qf0) / swf * 1e6
let fine_unit_ff = fine_fs_ff / 63
let pedestal_ff = (qf2 - qf1) / swp * 1e6
let coarse_unit_ff = (qc3 - qc2) / swc * 1e6
let coarse_fine_ratio = coarse_unit_ff / fine_unit_ff
let pedestal_units = pedestal_ff / fine_unit_ff
let fine_top_ff = (qf2 - qf4) / 0.1 * 1e6
let coarse_top_ff = (qc3 - qc4) / 0.1 * 1e6
print fine_fs_ff fine_unit_ff pedestal_ff coarse_unit_ff coarse_fine_ratio pedestal_units
print fine_top_ff coarse_top_ff

.endc
.end
