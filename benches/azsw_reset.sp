* ============================================================================
* azsw_reset.sp : auto-zero settling time constant and charge injection
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

* logic driver
.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* on-chip input capacitance stand-in: replaced by the real arrays later
.subckt cin_onchip vx vss vdda
XCF vx vss cap_cmim w=26u l=26u
XCC1 vx vss cap_cmim w=49.75u l=49.75u
XCC2 vx vss cap_cmim w=49.75u l=49.75u
XCC3 vx vss cap_cmim w=49.75u l=49.75u
XCC4 vx vss cap_cmim w=49.75u l=49.75u
XCT vx vdda cap_cmim w=25.68u l=25.68u
XCW vx vss cparasitic c=0.6p
.ends

* supplies
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
Vaz azin 0 PWL(0 {vdd} 3u {vdd} 3.002u 0)
* The bias hold opens before the step at 1 us, so the settling is that of the
* last 1.5 clocks of a reset, held bias and both inputs driven.
Vbh bh 0 PWL(0 {vdd} 0.9u {vdd} 0.902u 0)
Xdrv vdda 0 azin az drv

* least C_IN: arrays only
XchA vdda 0 en bh vxa ia o4a o5a chain
XswA vdda 0 az vxa ia azsw
XcinA vxa 0 vdda cin_onchip
CcA vxa stpa 1p
* largest C_IN: plus C_S (1 kOhm to exc, held at vdda) and C_P
XchB vdda 0 en bh vxb ib o4b o5b chain
XswB vdda 0 az vxb ib azsw
XcinB vxb 0 vdda cin_onchip
CsB vxb sb 15.9p
RsB sb vdda 1k
CpB vxb 0 16p
CcB vxb stpb 1p
* a 50 mV step through 1 pF, closed loop at 1 us, open at 4.5 us (C_IN)
Vstp stp 0 PWL(0 0 1u 0 1.001u 50m 4.5u 50m 4.501u 100m)
RstA stp stpa 1
RstB stp stpb 1
* latch input and wire stand-ins
CL4a o4a 0 20f
CL5a o5a 0 20f
CL4b o4b 0 20f
CL5b o5b 0 20f

.control
set num_threads=1
save v(vxa) v(vxb)
tran 1n 4.8u
* reset settling at largest C_IN
meas tran vpre find v(vxb) at=0.99u
* from 1.06 us on, after R_s C_S has settled
meas tran vst find v(vxb) at=1.06u
let l2 = vpre + (vst - vpre)*exp(-1)
meas tran t2 when v(vxb)=l2 fall=1 from=1.06u
meas tran va2 find v(vxa) at=4.7u
meas tran vb2 find v(vxb) at=4.7u
* injection
meas tran va0 find v(vxa) at=2.95u
meas tran va1 find v(vxa) at=4.4u
meas tran vb0 find v(vxb) at=2.95u
meas tran vb1 find v(vxb) at=4.4u
let ctot_a = 1e-12*50e-3/(va2 - va1)
let ctot_b = 1e-12*50e-3/(vb2 - vb1)
let qa = (va1 - va0)*ctot_a*1e15
let qb = (vb1 - vb0)*ctot_b*1e15
let qw = (abs(qa) gt abs(qb))*abs(qa) + (abs(qa) le abs(qb))*abs(qb)
let tau = (t2 - 1.06e-6)*1e9
let cina = ctot_a*1e12
let cinb = ctot_b*1e12
echo "tau_ns = $&tau"
echo "cin_least_pf = $&cina"
echo "cin_largest_pf = $&cinb"
echo "q_inj_least_fc = $&qa"
echo "q_inj_largest_fc = $&qb"
echo "q_inj_fc = $&qw"
echo "vm_v = $&vb0"
.endc
.end
