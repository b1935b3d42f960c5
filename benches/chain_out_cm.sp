Paucap chain_out_cm: common mode of the chain's outputs at the latch
* ============================================================================
* chain_out_cm.sp : range of (out4 + out5)/2 over the chain's transfer
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.option rshunt=1e12

* The latch sees out4 and out5. Their common mode is swept over the whole
* transfer of the chain: V_X from 3 mV below I1's trip point to 3 mV above,
* which takes every stage from one rail to the other. The trip point comes
* from a copy of the chain closed on itself through 1 MH; that copy's I2
* output is held at 0.6 V by a source, so that I3 to I5 do not sit at their
* own trip points with the gain of four stages. I1's trip point does not see
* it: I2's input is a gate. Each output carries the latch's input pair and
* its drawn wiring. The sweep is a ramp of 6 mV in 30 us, held for 5 us at
* the trip point for the rest point, in a transient that
* starts 0.1 V below the trip point: a DC sweep in 2 uV steps lost its operating point
* at the transition and found it again only by ngspice's transient fallback.
* The common mode is read at V_X = -3, -2, -1, 0 (at the end of the hold), 1,
* 2 and 3 mV from the trip point, where every stage has settled: the saturated
* states and the rest point, not the transition itself, during which out4 and
* out5 stand on one side together for the delay of I5.
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
* bias sampled, as in reset: every held gate has its DC path
Vbh bh 0 {vdd}
Lfb i1c vxc 1e6
Xcc vdda 0 en bh vxc i1c o4c o5c chain
Vpin xcc.o2 0 0.6
* the ramp rides on the closed copy's trip point, which a source copies
Evm vx vr vxc 0 1
Vsw vr 0 PWL(0 -0.1 1u -3m 2u -3m 17u 0 22u 0 37u 3m)
Xch vdda 0 en bh vx i1o out4 out5 chain
XL4 0 out4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XL5 0 out5 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XW4 out4 0 cparasitic c=18f
XW5 out5 0 cparasitic c=18f

.control
set num_threads=1
save out4 out5 vx vxc
tran 10n 37u
let cm = (v(out4) + v(out5))/2
meas tran vm find v(vxc) at=2u
meas tran cm1 find cm at=2u
meas tran cm2 find cm at=7u
meas tran cm3 find cm at=12u
meas tran cmrest find cm at=21.9u
meas tran cm5 find cm at=27u
meas tran cm6 find cm at=32u
meas tran cm7 find cm at=37u
let cms = vector(7)
let cms[0] = cm1
let cms[1] = cm2
let cms[2] = cm3
let cms[3] = cmrest
let cms[4] = cm5
let cms[5] = cm6
let cms[6] = cm7
let cmmin = minimum(cms)
let cmmax = maximum(cms)
echo "vm1_v = $&vm"
echo "cm_rest_v = $&cmrest"
echo "cm_min_v = $&cmmin"
echo "cm_max_v = $&cmmax"
.endc
.end
