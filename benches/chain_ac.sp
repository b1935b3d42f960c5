Paucap chain_ac: I1 trip point, gain, transconductance and time constant
* ============================================================================
* chain_ac.sp : I1 trip point, I2 offset, gain, gm, time constant
* ============================================================================
.param vdd=1.2
.param csh=1e-18
.include $ROOT/build/xschem/chain.spice
.include $ROOT/benches/chain_held.inc
.include $ROOT/build/xschem/azsw.spice
.option rshunt=1e12

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
Vazo azlo 0 0
Xdo vdda 0 azlo azo drv
Vazc azhi 0 {vdd}
Xdc vdda 0 azhi azc drv

* open loop: I1 driven at its trip point, switch open on i1o. The bias holds
* are open (chain_held.inc): below about 100 Hz the held gates follow their
* replicas, so gain and gm are read at 10 kHz and 100 kHz.
Vb vb 0 0.4 ac 1
Rb vb vx 1k
Xch vdda 0 en vx i1o o4 o5 chain_held
Xsw vdda 0 azo vx i1o azsw
Vsh i1o ish 0
Csh ish 0 {csh}
CL4 o4 0 20f
CL5 o5 0 20f

.control
set num_threads=1
* trip points: one fine sweep from below (the gain is too high for an
* operating point next to the threshold)
dc vb 0.25 0.65 5u
let d1 = v(i1o) - v(vx)
let d2 = v(xch.xc.o2) - v(i1o)
meas dc vm when d1=0
meas dc vt2 when d2=0
meas dc vm2 find v(i1o) when d2=0
set vm = "$&vm"
* small-signal point 50 uV above V_M1: I1 stays linear, I2 leaves its own
* trip point, and the operating point converges at every corner
let vac = vm + 50u
set vac = "$&vac"
let vd = v(vdda)[0]
set vd = "$&vd"
let dvm = (vm2 - vm)*1e3
set dvm = "$&dvm"
set vm2 = "$&vm2"

* open-loop gain and pole
alter vb dc=$vac
ac dec 40 10 10g
let a = mag(v(i1o)/v(vx))
meas ac a0 find a at=10k
let a3 = a0/sqrt(2)
meas ac f3 when a=a3 fall=1 from=10k
meas ac fu when a=1 fall=1 from=10k
set a0 = "$&a0"
set f3 = "$&f3"
* I2's trip point referred to V_X. Through a conversion MP1's gate rides on
* CCP with V_X, so I1's gain there is its 10 kHz gain; the DC sweep above
* holds that gate and shows the NMOS alone.
let offr = ($vm2 - $vm)/a0*1e6
* trip-point term of the C_P budget: V_X offset x 32 pF in units of 16 fF x vdda
let offl = abs($vm2 - $vm)/a0*32e-12/(16e-15*$vd)
set offr = "$&offr"
set offl = "$&offl"
set fu = "$&fu"

* transconductance with i1o shorted to ground at AC
alterparam csh=1
reset
alter vb dc=$vac
ac dec 10 10 10meg
let g = mag(i(vsh)/v(vx))
meas ac gm find g at=100k
meas ac gmb find g at=3meg
set gm = "$&gm"
set gmb = "$&gmb"

let vmr = $vm/$vd
* C_out from the unity-gain frequency
let cout = $gm/(2*pi*$fu)
let taun = $a0*cout/$gm*1e9
let polen = 1/(2*pi*$f3)*1e9
let gmu = $gm*1e6
let gmbu = $gmb*1e6
let coutf = cout*1e15
echo "vm_v = $vm"
echo "vm_ratio = $&vmr"
echo "vm2_minus_vm1_mv = $dvm"
echo "offset_vx_uv = $offr"
echo "offset_cp_lsb = $offl"
echo "a0 = $a0"
echo "gm_us = $&gmu"
echo "gm_3mhz_us = $&gmbu"
echo "a0_cout_gm_ns = $&taun"
echo "cout_ff = $&coutf"
echo "first_pole_ns = $&polen"
.endc
.end
