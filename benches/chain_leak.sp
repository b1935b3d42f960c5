Paucap chain_leak: charge leaving vx into the chain over one conversion
* ============================================================================
* chain_leak.sp : gate leakage from vx into I1 over one conversion
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.option method=gear reltol=1e-4

* The largest excursion is C_S = 1 pF, C_P = 0: the coarse MSB trial lifts
* V_X by (496 - 67.5) units of 14.94 fF x vref over about 16.3 pF at fast,
* 0.52 V above the trip point, where the thin-oxide gate current is largest.
* V_X is driven along the trials of that conversion, in fractions of vdd from
* the charge balance (trial levels 0.393, 0.165, 0.052, then within 0.03 of
* the trip point), each held for one clock, from the switch opening (1 us)
* to the last decision (12 us). The trip point is found first, with I1
* closed on itself through 1 MH (open at every frequency that matters here).
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
* the bias is sampled at the operating point and held from 0.5 us, before the
* switch opens, as in a conversion
Vbh bh 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
Lfb i1o vxf 1e6
Vmf vxf vx 0
Xch vdda 0 en bh vx i1o o4 o5 chain
CL4 o4 0 20f
CL5 o5 0 20f

* the same chain, V_X driven along the trials, stepped from the trip point
Eb vxb 0 vx 0 1
Vx vxs vxb PWL(0 0 1.5u 0 1.502u {0.393*vdd} 2.5u {0.393*vdd} 2.502u {0.165*vdd}
+ 3.5u {0.165*vdd} 3.502u {0.052*vdd} 4.5u {0.052*vdd} 4.502u 0 5.5u 0 5.502u {0.026*vdd}
+ 6.5u {0.026*vdd} 6.502u {0.010*vdd} 7.5u {0.010*vdd} 7.502u 0 12u 0)
Vmx vxs vxd 0
Xcd vdda 0 en bh vxd i1d o4d o5d chain
CL4d o4d 0 20f
CL5d o5d 0 20f

.control
set num_threads=1
op
let vm = v(vx)
let vd = v(vdda)
set vm = "$&vm"
set vd = "$&vd"
save i(vmx) vdda
tran 5n 12u
* charge from the switch opening (1 us) to the last decision (12 us): the
* current averaged over each level, 0.3 us after its step so that the gate's
* charging current is left out, times the level's length; the parts are
* added in magnitude, since the PMOS input's gate current has the other sign
meas tran i0 avg i(vmx) from=1.3u to=1.5u
meas tran i1 avg i(vmx) from=1.8u to=2.5u
meas tran i2 avg i(vmx) from=2.8u to=3.5u
meas tran i3 avg i(vmx) from=3.8u to=4.5u
meas tran i4 avg i(vmx) from=4.8u to=5.5u
meas tran i5 avg i(vmx) from=5.8u to=6.5u
meas tran i6 avg i(vmx) from=6.8u to=7.5u
meas tran i7 avg i(vmx) from=7.8u to=12.0u
let q = abs(i0)*0.5e-6 + abs(i1)*1.0e-6 + abs(i2)*1.0e-6 + abs(i3)*1.0e-6 + abs(i4)*1.0e-6 + abs(i5)*1.0e-6 + abs(i6)*1.0e-6 + abs(i7)*4.5e-6
let ipk = i1
let qlsb = q/(16e-15*$vd)
let qfc = q*1e15
let ipa = ipk*1e12
echo "vm_v = $vm"
echo "i_vx_msb_trial_pa = $&ipa"
echo "q_vx_fc = $&qfc"
echo "q_vx_lsb = $&qlsb"
.endc
.end
