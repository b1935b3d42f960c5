* ============================================================================
* azsw_leak.sp : open-switch leakage from vx, i1o at either rail
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/azsw.spice

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Vazin azin 0 0
Xdrv vdda 0 azin az drv

* vx swept over 0.15-0.97 vdda; i1o at vss (A) and at vdda (B)
Vx vxs 0 0.5
VmA vxs vxa 0
VmB vxs vxb 0
XswA vdda 0 az vxa 0 azsw
XswB vdda 0 az vxb vdda azsw

.control
set num_threads=1
op
let vd = v(vdda)
let lo = 0.15*vd
let hi = 0.97*vd
dc vx $&lo $&hi 5m
let ia = abs(i(vma))*1e9
let ib = abs(i(vmb))*1e9
let wa = vecmax(ia)
let wb = vecmax(ib)
let w = (wa gt wb)*wa + (wa le wb)*wb
echo "leak_i1o_low_na = $&wa"
echo "leak_i1o_high_na = $&wb"
echo "leak_na = $&w"
.endc
.end
