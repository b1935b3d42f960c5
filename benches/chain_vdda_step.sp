Paucap chain_vdda_step: I1 trip point against a vdda step
* ============================================================================
* chain_vdda_step.sp : I1 trip point moved by a vdda step, over one conversion
* ============================================================================
.param vdd=1.2
.param dstep=10m
* dstep is repeated as ds in the control block
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* vdda steps by dstep at 10 us; en comes from the logic rail, which stays put.
* The bias hold opens at 9.5 us, as before a conversion, so the step meets the
* held gates.
* I1 is held closed on a small capacitor, so vx follows V_M1 within tens of
* ns and its change is the trip point's. The figure is the worst change from
* 0.5 us to 16 us after the step, over the step.
* The run starts from the operating point with the bias sampled, so the
* reference and the held gates have settled before the hold opens; from a
* supply ramp at 0 s the reference at ss, -40 C was still starting at 9.5 us
* and the held gates kept that.
Vdd vsup 0 PWL(0 {vdd} 10u {vdd} 10.01u {vdd + dstep})
Rdd vsup vdda 1
Ven en 0 {vdd}
Vbh bh 0 PWL(0 {vdd} 9.5u {vdd} 9.502u 0)
Vazi azi 0 {vdd}
Xdr vdda 0 azi az drv
Xch vdda 0 en bh vx i1o o4 o5 chain
Xsw vdda 0 az vx i1o azsw
Cin vx 0 2p
XL4 0 o4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XL5 0 o5 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
set num_threads=1
save vx
tran 5n 26.5u
meas tran vm0 avg v(vx) from=9u to=10u
meas tran vhi max v(vx) from=10.5u to=26u
meas tran vlo min v(vx) from=10.5u to=26u
meas tran vend avg v(vx) from=25.5u to=26u
let dhi = abs(vhi - vm0)
let dlo = abs(vlo - vm0)
let dmax = (dhi gt dlo)*dhi + (dhi le dlo)*dlo
let ds = 10e-3
let r = dmax/ds
let rend = (vend - vm0)/ds
let vmm = vm0*1e3
echo "vm1_mv = $&vmm"
echo "dvm_end_ratio = $&rend"
echo "dvm_ratio = $&r"
.endc
.end
