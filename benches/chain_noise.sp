Paucap chain_noise: input noise at 52 pF, a .noise estimate
* ============================================================================
* chain_noise.sp : input noise at 52 pF, an estimate from .noise
* ============================================================================
* Devices are silent in transient, so this is a .noise estimate. Band 10 kHz
* to 1 GHz: the auto-zero stores I1's offset and low-frequency noise on C_IN
* at the end of reset and subtracts it at each decision about 1 to 11 us
* later, so content below about 10 kHz is taken as removed. Two terms, added
* in power: (a) the noise sampled on C_IN = 52 pF when the switch opens
* (closed loop, v(vxc)); (b) I1's open-loop output noise over its band
* divided by A0 (the decision, referred to vx).
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice

* At ss, -40 C the closed switch is below its threshold (vdda - V_M1 = 0.52 V)
* and the operating point of the closed loop is not found without a shunt;
* 100 GOhm on every node adds no noise that the band can see.
.option rshunt=1e11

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

* closed loop on 52 pF: the reset state
Xchc vdda 0 en vxc ic o4c o5c chain
Xswc vdda 0 azc vxc ic azsw
Cin vxc 0 52p
CL4c o4c 0 20f
CL5c o5c 0 20f
* noise reference input, not connected to the loop
Vna na 0 0 ac 1
Rna na 0 1k

* open loop: a second chain whose input is held at the first one's V_M
* through 1 MOhm; the AC input enters through 1 F, which also shorts the
* resistor's noise
Xch vdda 0 en vx i1o o4 o5 chain
Xsw vdda 0 azo vx i1o azsw
Rb vxc vx 1meg
Vb vb 0 0 ac 1
Cb vb vx 1
CL4 o4 0 20f
CL5 o5 0 20f

.control
set num_threads=1
ac dec 40 10 10g
let a = mag(v(i1o)/v(vx))
meas ac a0 find a at=100
set a0 = "$&a0"
noise v(i1o) vb dec 20 10k 1g
let nd = onoise_total/$a0
set nd = "$&nd"
destroy all
noise v(vxc) vna dec 20 10k 1g
let ns = onoise_total
set ns = "$&ns"
op
let vd = v(vdda)
let nt = sqrt($nd^2 + $ns^2)
let lsb = 16e-15*vd/52e-12
let ntl = nt/lsb
let ndu = $nd*1e6
let nsu = $ns*1e6
let ntu = nt*1e6
echo "a0_at_vm = $a0"
echo "noise_open_uv = $&ndu"
echo "noise_reset_uv = $&nsu"
echo "noise_uv = $&ntu"
echo "noise_lsb = $&ntl"
.endc
.end
