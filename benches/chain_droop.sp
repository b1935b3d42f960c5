Paucap chain_droop: held bias gates' droop over a conversion, at V_X
* ============================================================================
* chain_droop.sp : trip-point move from the held gates over 12 us
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

* I1 is held closed on a small capacitor, as in chain_vdda_step.sp, so vx
* follows V_M1 within tens of ns and its move is the trip point's. The supplies
* are steady and the run starts from the operating point with the bias
* sampled (bh high: every held gate has its DC path); bh falls at 9.5 us, as
* before a conversion. The figure is the move of vx from 10 us (the switch
* injection settled) to 22 us, the longest conversion, in LSB at 52 pF:
* 16 fF x vdda / 52 pF (406 uV at fast).
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
Vbh bh 0 PWL(0 {vdd} 9.5u {vdd} 9.502u 0)
Vaz az 0 {vdd}
Xch vdda 0 en bh vx i1o o4 o5 chain
Xsw vdda 0 az vx i1o azsw
Cin vx 0 2p
CL4 o4 0 20f
CL5 o5 0 20f

.control
set num_threads=1
save vx vdda xch.vfg xch.vbfh xch.vgp
tran 5n 22u
meas tran vx0 find v(vx) at=10u
meas tran vx1 find v(vx) at=22u
meas tran fg0 find v(xch.vfg) at=10u
meas tran fg1 find v(xch.vfg) at=22u
meas tran bf0 find v(xch.vbfh) at=10u
meas tran bf1 find v(xch.vbfh) at=22u
meas tran gp0 find v(xch.vgp) at=10u
meas tran gp1 find v(xch.vgp) at=22u
meas tran vd find v(vdda) at=10u
let dvx = (vx1 - vx0)*1e6
let dfg = (fg1 - fg0)*1e6
let dbf = (bf1 - bf0)*1e6
let dgp = (gp1 - gp0)*1e6
let lsb = 16e-15*vd/52e-12*1e6
let dl = abs(dvx)/lsb
echo "lsb_uv = $&lsb"
echo "droop_vfg_uv = $&dfg"
echo "droop_vbfh_uv = $&dbf"
echo "droop_vgp_uv = $&dgp"
echo "droop_vx_uv = $&dvx"
echo "droop_lsb = $&dl"
.endc
.end
