Paucap chain_idd: chain supply current, enabled and disabled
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
Xch vddc 0 en en vx i1o o4 o5 chain
Xsw vdda 0 az vx i1o azsw
Cin vx 0 50p
XL4 0 o4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XL5 0 o5 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XW4 o4 0 cparasitic c=10f
XW5 o5 0 cparasitic c=10f

* the same with en from a 1.08 V logic rail, whatever vdda is
Vdc2 supc2 0 {vdd}
Rdc2 supc2 vddc2 1
Vddd vddd 0 1.08
Veni2 eni2 0 PWL(0 1.08 4u 1.08 4.002u 0)
Xden2 vddd 0 eni2 en2 drv
Xch2 vddc2 0 en2 en2 vx2 i1o2 o42 o52 chain
Xsw2 vdda 0 az vx2 i1o2 azsw
Cin2 vx2 0 50p
XL42 0 o42 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XL52 0 o52 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
set num_threads=1
save i(vdc) i(vdc2)
tran 2n 6u
let idd = -i(vdc)
let idd2 = -i(vdc2)
meas tran ion avg idd from=3u to=4u
meas tran ion2 avg idd2 from=3u to=4u
meas tran ioff avg idd from=5.5u to=6u
let ionu = ion*1e6
let ioffn = ioff*1e9
let ion2u = ion2*1e6
echo "idd_ua = $&ionu"
echo "idd_en_1p08_ua = $&ion2u"
echo "idd_off_na = $&ioffn"
.endc
.end
