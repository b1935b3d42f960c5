Paucap chain_noise: input noise at 52 pF through the auto-zero, a .noise estimate
* ============================================================================
* chain_noise.sp : input noise at 52 pF through the auto-zero, from .noise
* ============================================================================
* Devices are silent in transient, so this is an estimate from .noise on two
* copies of the chain in their two states. The auto-zero is taken as a
* correlated double sample: C_IN holds I1's input noise as the reset loop
* passes it when the switch opens, and each decision sees it again through
* I1's open-loop response 2 us (first trial) or 11 us (last trial) later;
* benches/cds_noise.inc and cds_noise.py do the weighting, and the worse
* trial is reported. The chain's own noise includes its bias reference. Added
* to it in power: the switch's own noise held on C_IN, its devices' share of
* the closed-loop V_X noise. Left out: the noise of the DAC's and sensor's
* switches, of the supply, of I2 to I5 and the latch, and of the switch
* while it opens (not a small-signal event); I2's filtering of I1's output is
* not applied, so I1 alone sets the decision's band. Band 100 Hz to 1 GHz:
* below it the weighting (2 pi f T)^2 is under 5e-5 at the last trial, and
* the held gates' leakage (MP1's gate current, about 75 pS at typ) turns
* MP1's gain off near 3 Hz, on a time scale of 50 ms that no conversion
* sees; from 1 Hz the weighting took I1's gain without MP1 as its static gain.
.param vdd=1.2
.include $ROOT/build/xschem/chain.spice
.include $ROOT/benches/chain_held.inc
.include $ROOT/build/xschem/azsw.spice

* At ss, -40 C the closed switch is below its threshold (vdda - V_M1 = 0.52 V)
* and the operating point of the closed loop is not found without a shunt;
* 100 GOhm on every node is noiseless and far above 52 pF's impedance at 1 Hz.
* ngspice's .noise runs only on the Sparse solver: sparse overrides the KLU
* of the sign-off's options.
.option rshunt=1e11 sparse

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* one ideal supply: the two copies do not see each other
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Vazo azlo 0 0
Xdo vdda 0 azlo azo drv
Vazc azhi 0 {vdd}
Xdc vdda 0 azhi azc drv

* reset: the switch closes I1 on 52 pF; vs in series with I1's input stands
* for its input noise, so V_X = -H v_s
Xchc vdda 0 en vxp ic o4c o5c chain_held lh=1e12
Vs vxp vxc 0 ac 1
Xswc vdda 0 azc vxc ic azsw
Cin vxc 0 52p
CL4c o4c 0 20f
CL5c o5c 0 20f

* decision: I1 open, with the open switch on it. A noiseless buffer and
* 1 MOhm, 1 F (corner 0.2 uHz) hold vx at I1's own auto-zeroed point in DC
* only, whatever this copy's offset, and load i1o with nothing; vb is the AC
* input on top of it
Xch vdda 0 en vx i1o o4 o5 chain_held lh=1e12
Xsw vdda 0 azo vx i1o azsw
Ef fo 0 i1o 0 1
Rf fo vf 1meg noisy=0
Cf vf 0 1
Vb vx vf 0 ac 1
CL4 o4 0 20f
CL5 o5 0 20f

.control
set num_threads=1
.include $ROOT/benches/cds_noise.inc
.endc
.end
