* ============================================================================
* chain_idd.sp : chain supply current, enabled in reset and disabled
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* chain on its own supply; switch and drivers on another
Vdc supc 0 {vdd}
Rdc supc vddc 1
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
* en falls at 4 us
Veni eni 0 PWL(0 {vdd} 4u {vdd} 4.002u 0)
Xden vdda 0 eni en drv
Vaz azi 0 {vdd}
Xdaz vdda 0 azi az drv

* reset state: I1 closed on 50 pF, the point of highest current
Xch vddc 0 en vx i1o o4 o5 chain
Xsw vdda 0 az vx i1o azsw
Cin vx 0 50p
XL4 0 o4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XL5 0 o5 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XW4 o4 0 cparasitic c=10f
XW5 o5 0 cparasitic c=10f

.control
set num_threads=1
save i(vdc)
tran 2n 6u
let idd = -i(vdc)
meas tran ion avg idd from=3u to=4u
meas tran ioff avg idd from=5.5u to=6u
let ionu = ion*1e6
let ioffn = ioff*1e9
echo "idd_ua = $&ionu"
echo "idd_off_na = $&ioffn"
.endc
.end
