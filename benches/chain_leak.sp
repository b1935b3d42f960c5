Paucap chain_leak: charge leaving vx into the chain over one conversion at 0.9 V
* ============================================================================
* chain_leak.sp : gate leakage from vx into I1 over one conversion
* ============================================================================
.param vdd=1.2
.param vxh=0.9
.include $ROOT/build/xschem/chain.spice
.option method=gear reltol=1e-4

* vx held at its largest excursion through an ammeter; only I1's input pair
* touches vx inside the chain
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
Vx vxs 0 {vxh}
Vmx vxs vx 0
Xch vdda 0 en vx i1o o4 o5 chain
CL4 o4 0 20f
CL5 o5 0 20f

.control
set num_threads=1
save i(vmx) vdda
tran 5n 3u
meas tran ileak avg i(vmx) from=2u to=3u
* charge over a 16 us conversion, in LSB of 16 fF x vdd
meas tran vd avg v(vdda) from=2u to=3u
let q = ileak*16e-6
let qlsb = q/(16e-15*vd)
let ipa = ileak*1e12
let qfc = q*1e15
echo "i_vx_pa = $&ipa"
echo "q_vx_fc = $&qfc"
echo "q_vx_lsb = $&qlsb"
.endc
.end
