Paucap az_loop: phase margin of I1 in its auto-zero loop
* ============================================================================
* az_loop.sp : I1 auto-zero loop phase margin, least and largest C_IN
* ============================================================================
.param vdd=1.2

* The chain's operating point diverges at ss, -40 C without a shunt on every
* node. At ss, -40 C the closed switch sits at a gate drive of vdda - V_M1 =
* 0.52 V, below its threshold, and cannot supply 0.5 nA into a 1 GOhm shunt on
* the input node; 100 GOhm puts that pole near 0.1 Hz, far below the loop, and
* is still over 100 times the output resistance of every stage.
.option rshunt=1e11

.include $ROOT/benches/cells.inc
.include $ROOT/spice/cdac_coarse.spice
.include $ROOT/benches/chain_held.inc
* Sparse, not the KLU of the sign-off's options: with the held gates on 1 TH
* KLU returned a loop gain of 1e-4 at 10 Hz at slow, Sparse 183.
.option sparse

* ---------------------------------------------------------------------------
* on-chip input capacitance: the converter's arrays in their reset state
* (bottom plates at vss, pedestal and test unit at vdda) and the sense route
* ---------------------------------------------------------------------------
.subckt cin_onchip vx vss vdda
XFINE vdda vss vx vss vss vss vss vss vss vdda cdac_fine
XCRS  vdda vss vx vss vss vss vss cdac_coarse
XTEST vdda vss vx vdda ccoarse_unit
XW    vx vss cparasitic c=150f
.ends

* supplies
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
Vaz az 0 {vdd}

* Loop broken at I1's gate: the inductor closes it at DC, the AC test signal
* enters through the large capacitor. The gate is a high-impedance load and the
* driving node is C_IN, so the break does not load the loop.
Vac ac 0 0 ac 1

* least C_IN: arrays only, C_S = C_P = 0
XchA vdda 0 en ga ia o4a o5a chain_held lh=1e12
XswA vdda 0 az vxa ia azsw
XcinA vxa 0 vdda cin_onchip
LbA vxa ga 1e9
CiA ac ga 1

* largest C_IN: plus C_S (R_s 1 kOhm to exc, at vdda in reset) and C_P
XchB vdda 0 en gb ib o4b o5b chain_held lh=1e12
XswB vdda 0 az vxb ib azsw
XcinB vxb 0 vdda cin_onchip
CsB vxb sb 15.9p
RsB sb vdda 1k
CpB vxb 0 16p
LbB vxb gb 1e9
CiB ac gb 1

* latch input and wire
CL4a o4a 0 20f
CL5a o5a 0 20f
CL4b o4b 0 20f
CL5b o5b 0 20f

.control
set num_threads=1
save vxa ga vxb gb
ac dec 50 10 1g
let la = -v(vxa)/v(ga)
let lb = -v(vxb)/v(gb)
let ma = mag(la)
let mb = mag(lb)
let pa = cph(la)*180/pi
let pb = cph(lb)*180/pi
meas ac ugf_a when ma=1 fall=1
meas ac ugf_b when mb=1 fall=1
meas ac ph_a find pa at=ugf_a
meas ac ph_b find pb at=ugf_b
meas ac dc_a find ma at=10
meas ac dc_b find mb at=10
* the continuous phase starts at 10 Hz, where the held gates' leakage turns
* MP1 over, and may carry a whole turn: each margin is taken within one turn
let pm_a = 180 + ph_a
let pm_b = 180 + ph_b
let pm_a = pm_a - 360*floor((pm_a + 180)/360)
let pm_b = pm_b - 360*floor((pm_b + 180)/360)
let pm = (pm_a lt pm_b)*pm_a + (pm_a ge pm_b)*pm_b
let fa = ugf_a/1e6
let fb = ugf_b/1e6
echo "loop_gain_dc_least = $&dc_a"
echo "loop_gain_dc_largest = $&dc_b"
echo "ugf_least_mhz = $&fa"
echo "ugf_largest_mhz = $&fb"
echo "pm_least_deg = $&pm_a"
echo "pm_largest_deg = $&pm_b"
echo "phase_margin_deg = $&pm"
.endc
.end
