Paucap chain_a1z: impedance of I1's rail a1 at 10 kHz
* ============================================================================
* chain_a1z.sp : impedance of I1's rail a1, bias held and sampled
* ============================================================================
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

* An AC current of 1 A enters a1, so v(a1) is its impedance. I1 is closed by
* the switch (az high) on 52 pF, as in reset and at the largest C_IN.
* Two chains, one for each state of the bias hold:
*  held     bh low, as through a conversion, when the budget matters: vfg,
*           vbfh and vgp float on their capacitors, so a1 reaches them
*           through MF's and MP1's gate capacitance. Each held gate gets its
*           DC value from its replica node through 1 MH (63 GOhm at 10 kHz,
*           far above its hold capacitor's 17 MOhm), since an open switch
*           leaves it no DC path.
*  sampled  bh high, as in reset: the switches tie the gates to the replica.
* The figure is the worse of the two.
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Ven en 0 {vdd}
Vaz az 0 {vdd}
Vbl bl 0 0
Vbh bh 0 {vdd}

* held
Xch vdda 0 en bl vx i1o o4 o5 chain
Xsw vdda 0 az vx i1o azsw
Cin vx 0 52p
CL4 o4 0 20f
CL5 o5 0 20f
Lh1 xch.fr xch.vfg 1e6
Lh3 xch.vbf xch.vbfh 1e6
Lh2 xch.pr xch.vgp 1e6
Ia 0 xch.a1 dc 0 ac 1

* sampled
Xcs vdda 0 en bh vxs i1s o4s o5s chain
Xss vdda 0 az vxs i1s azsw
Cins vxs 0 52p
CL4s o4s 0 20f
CL5s o5s 0 20f
Ias 0 xcs.a1 dc 0 ac 1

.control
set num_threads=1
save xch.a1 xcs.a1
ac dec 20 1k 1meg
let zh = mag(v(xch.a1))
let zs = mag(v(xcs.a1))
meas ac zheld find zh at=10k
meas ac zsamp find zs at=10k
let z = (zheld gt zsamp)*zheld + (zheld le zsamp)*zsamp
echo "a1_z10k_held_ohm = $&zheld"
echo "a1_z10k_sampled_ohm = $&zsamp"
echo "a1_z10k_ohm = $&z"
.endc
.end
