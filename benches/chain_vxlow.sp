Paucap chain_vxlow: charge leaving vx held below vss
* ============================================================================
* chain_vxlow.sp : charge leaving vx in 1 us held at -0.05 V
* ============================================================================
.param vdd=1.2
.param vi=0
.include $ROOT/build/xschem/chain.spice
.include $ROOT/benches/chain_held.inc
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
Vaz azin 0 0
Xdrv vdda 0 azin az drv
* first trial at the fast corner: V_X about V_M - vdda/4, below vss; the
* switch is open and i1o is held at one rail (vi = 0 or vdd)
Vx vxs 0 -0.05
Vmx vxs vx 0
Vmc vx vxc 0
Vms vx vxw 0
Xch vdda 0 en vxc i1o o4 o5 chain_held
Xsw vdda 0 az vxw i1o azsw
Vi vis 0 {vi}
Ri vis i1o 100
CL4 o4 0 20f
CL5 o5 0 20f

.control
set num_threads=1
save i(vmx) i(vmc) i(vms)
tran 1n 2u
meas tran ql integ i(vmx) from=1u to=2u
meas tran qcl integ i(vmc) from=1u to=2u
meas tran qsl integ i(vms) from=1u to=2u
let qc = qcl*1e15
let qs = qsl*1e15
echo "i1o low: chain input $&qc fC, switch $&qs fC"
let qlf = ql*1e15
set qlo = "$&qlf"
let vv = v(vdda)[0]
alterparam vi=$&vv
reset
tran 1n 2u
meas tran qh integ i(vmx) from=1u to=2u
meas tran qch integ i(vmc) from=1u to=2u
meas tran qsh integ i(vms) from=1u to=2u
let qc = qch*1e15
let qs = qsh*1e15
echo "i1o high: chain input $&qc fC, switch $&qs fC"
let qhf = qh*1e15
let ql2 = $qlo
let w = (abs(ql2) gt abs(qhf))*abs(ql2) + (abs(ql2) le abs(qhf))*abs(qhf)
echo "q_vx_i1o_low_fc = $qlo"
echo "q_vx_i1o_high_fc = $&qhf"
echo "q_vx_fc = $&w"
.endc
.end
