* dac_fine_settle
* ============================================================================
* dac_fine_settle.sp : fine bit 5 settling, by its charge into the top plate
* ============================================================================
* Bit 5 steps up and back down with the other inputs low; the top plate is
* held near V_M by a source whose current carries the charge. Settled: the
* charge stays within 0.1 fine unit of its final value (1/320 of the step,
* one unit being bit 5 over 32). Prints fine_b5_settle_ns, the later of the
* rise and the fall from the input's 50 % crossing, and bit 5 in fF.
.param vdd=1.2 vref=1.2
.option method=gear reltol=1e-4

.include $ROOT/build/xschem/cdac_fine.spice

* logic-like source, two minimum inverters
.subckt logicbuf in out vdd vss
XMP1 n1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN1 n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP2 out n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 out n1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Cw out vss 30f
.ends

* supplies: the plate rail through 1 Ohm, the logic apart
Vref vref_s 0 {vref}
Rref vref_s vref 1
Vlog vlog 0 {vdd}
Vss vss 0 0

* bit 5: low, rise at 100 ns, fall at 600 ns; the other inputs low
Vstep step 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
Vlow low 0 0
Xb5 step b5 vlog vss logicbuf
Xlo low lo vlog vss logicbuf

* top plate held at 0.45 vref; charge integrator, 1 mV per pC
Vtop top 0 {0.45*vref}
Fq 0 q Vtop 1
Cq q 0 1n
Rq q 0 1t

Xf vref vss top b5 lo lo lo lo lo lo cdac_fine

.save v(b5) v(q) v(vref) v(vlog)

.control
tran 0.05n 1100n

* settled charge before each edge and at the end, averaged over 30 ns
let w0 = (time gt 60n) * (time lt 90n)
let w1 = (time gt 560n) * (time lt 590n)
let w2 = (time gt 1060n) * (time lt 1090n)
let q0 = mean(v(q) * w0) / mean(w0)
let q1 = mean(v(q) * w1) / mean(w1)
let q2 = mean(v(q) * w2) / mean(w2)
let swing = mean(v(vref) * w1) / mean(w1)
let fine_b5_ff = abs(q1 - q0) / swing * 1e6
let band = abs(q1 - q0) * 0.1 / 32

let tgt = (time lt 600n) * q1 + (time ge 600n) * q2
let err = abs(v(q) - tgt)
let vhalf = v(vlog)[0] / 2
meas tran t_in_r when v(b5)=$&vhalf rise=1
meas tran t_in_f when v(b5)=$&vhalf fall=1
meas tran t_r when err=$&band fall=last from=100n to=590n
meas tran t_f when err=$&band fall=last from=600n to=1090n
let fine_b5_rise_ns = (t_r - t_in_r) * 1e9
let fine_b5_fall_ns = (t_f - t_in_f) * 1e9
let fine_b5_settle_ns = (fine_b5_rise_ns gt fine_b5_fall_ns) * fine_b5_rise_ns + (fine_b5_rise_ns le fine_b5_fall_ns) * fine_b5_fall_ns
print fine_b5_ff fine_b5_rise_ns fine_b5_fall_ns fine_b5_settle_ns
.endc
.end
