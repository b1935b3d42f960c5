Paucap chain_startup: the chain's bias and I1 from zero supplies
* ============================================================================
* chain_startup.sp : start-up of the reference, the shunt-held rail and I1
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

* vdda and the logic rail ramp from 0 V in 10 us, as in the converter's
* power-up bench; en, bh and az follow the logic rail, as in the logic's
* reset after rst_n. No initial condition: every node starts at 0 V. I1 is
* closed by the switch on 2 pF, so that V_X follows the trip point and the
* figure is the start-up of the reference, the held bias and the rail; the
* charging of the real C_IN through the switch belongs to the converter's
* powerup row. The figure is the time, from the supply's reaching 99 %,
* after which a1 and V_X stay within 1 mV of their values at 60 us; the
* converter's reset after rst_n lasts 16 clocks (16 us) and begins 1 us after
* that point.
Vdd vsup 0 PWL(0 0 10u {vdd})
Rdd vsup vdda 1
Vlg lg 0 PWL(0 0 10u {vdd})
Xdr vdda 0 lg az drv
Xch vdda 0 lg lg vx i1o o4 o5 chain
Xsw vdda 0 az vx i1o azsw
Cin vx 0 2p
CL4 o4 0 20f
CL5 o5 0 20f

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.control
set num_threads=1
save vx vdda xch.a1
tran 10n 60u uic
let lim = 0.99*v(vdda)[length(vdda)-1]
meas tran t99 when v(vdda)=$&lim rise=1
meas tran a1f avg v(xch.a1) from=59u to=60u
meas tran vxf avg v(vx) from=59u to=60u
let ea = abs(v(xch.a1) - a1f)
let ex = abs(v(vx) - vxf)
meas tran ta when ea=1m cross=last
meas tran tx when ex=1m cross=last
let ts = ((ta gt tx)*ta + (ta le tx)*tx - t99)*1e6
let a1v = a1f
echo "a1_final_v = $&a1v"
echo "vx_final_v = $&vxf"
echo "startup_us = $&ts"
.endc
.end
