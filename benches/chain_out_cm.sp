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
* own trip points with the gain of four stages, where the operating point
* was found only by ngspice's transient fallback. I1's trip point does not
* see it: I2's input is a gate. Each output carries
* the latch's input pair and its drawn wiring. Five stages switch within a few
* nV at V_X, so the 2 uV steps read the saturated states and the rest point,
* not the transition itself.
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
* bias sampled, as in reset: every held gate has its DC path
Vbh bh 0 {vdd}
Lfb i1c vxc 1e6
Xcc vdda 0 en bh vxc i1c o4c o5c chain
Vpin xcc.o2 0 0.6
Vsw vx 0 0.4
Xch vdda 0 en bh vx i1o out4 out5 chain
XL4 0 out4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XL5 0 out5 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XW4 out4 0 cparasitic c=18f
XW5 out5 0 cparasitic c=18f

.control
set num_threads=1
op
let vm = v(vxc)
let lo = vm - 3m
let hi = vm + 3m
set vm = "$&vm"
set lo = "$&lo"
set hi = "$&hi"
dc vsw $lo $hi 2u
let cm = (v(out4) + v(out5))/2
meas dc cmmin min cm
meas dc cmmax max cm
meas dc cmrest find cm at=$vm
echo "vm1_v = $vm"
echo "cm_rest_v = $&cmrest"
echo "cm_min_v = $&cmmin"
echo "cm_max_v = $&cmmax"
.endc
.end
