Paucap chain_resolve: 0.1 LSB at vx resolved from the opposite rail
* ============================================================================
* chain_resolve.sp : 0.1 LSB at vx resolved from the opposite rail
* ============================================================================
.param vdd=1.2
.param pol=1 prev=-1 cin=52p inj=0
.include $ROOT/build/xschem/chain.spice
.include $ROOT/build/xschem/azsw.spice
.option method=gear reltol=1e-4

.subckt drv vdda vss in out
XP1 n1 in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XN1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 out n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

Vdd vsup 0 PWL(0 0 0.2u {vdd})
Rdd vsup vdda 1
Ven en 0 PWL(0 0 0.2u {vdd})
* supplies ramp up in 0.2 us; reset: the switch closes vx onto i1o and opens
* at 16 us, as in the converter's first reset after rst_n. The previous trial
* puts 20 mV at vx on side prev for 1 us, saturating the chain; the trial
* under test then leaves 0.1 LSB (0.1 x 16 fF x vdda / C_IN) on side pol.
* C_IN = cin, of which 1 pF is the DAC step capacitor. The switch's injection
* (inj, a fixed offset that the converter's trim removes) is measured first
* and taken out of the last step, so the step is 0.1 LSB from the threshold.
* a1_memory_uv is the worst move of I1's rail a1 from before the saturating
* trial (16.45 us) to the end (18.39 us): what the trial leaves on the rail.
Vazi azi 0 PWL(0 {vdd} 16u {vdd} 16.002u 0)
* the bias hold opens 1.5 clocks before the switch, as the logic does
Vbh bh 0 PWL(0 0 0.2u {vdd} 14.5u {vdd} 14.502u 0)
Xdr vdda 0 azi az drv
Cin vx 0 {cin - 1p}
Cdac vx dac 1p
Vdac dac 0 PWL(0 0 16.5u 0 16.502u {prev*20m*cin/1p} 17.5u {prev*20m*cin/1p}
+ 17.502u {pol*1.6e-3*vdd - inj*cin/1p})
Xch vdda 0 en bh vx i1o o4 o5 chain
Xsw vdda 0 az vx i1o azsw
* latch input pair and wire on each output
XL4 0 o4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XL5 0 o5 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XW4 o4 0 cparasitic c=10f
XW5 o5 0 cparasitic c=10f

.control
set num_threads=1
save o4 o5 vx xch.a1
set cins = ( 52p 52p 17.5p 17.5p )
set pols = ( 1 -1 1 -1 )
set names = ( up_52p dn_52p up_17p dn_17p )
let k = 0
repeat 4
  let k = k + 1
  set c = $cins[$&k]
  set p = $pols[$&k]
  set nm = $names[$&k]
  alterparam cin=$c
  alterparam pol=$p
  alterparam prev=-$p
  * the injection run ends before the trials, so it is the same for both
  * polarities of one C_IN: it runs for the first of each pair
  if $p = 1
    alterparam inj=0
    reset
    tran 0.5n 16.45u 0 2n
    meas tran va find v(vx) at=15.95u
    meas tran vb find v(vx) at=16.45u
    let dq = vb - va
    set inj = "$&dq"
  end
  echo "$nm: injection $inj V"
  alterparam inj=$inj
  reset
  tran 0.5n 18.4u 0 2n
  let d = $p*(v(o4) - v(o5))
  * resolved: d last rises through 100 mV after the step and stays above it
  let tl = 1
  let dend = -1
  meas tran tl when d=0.1 rise=last from=17.5u
  meas tran dend find d at=18.39u
  meas tran vm1 find v(vx) at=15.95u
  meas tran vxs find v(vx) at=18.39u
  * memory on I1's rail: a1 after the saturating trial against a1 before it
  meas tran a1r find v(xch.a1) at=16.45u
  meas tran a1e find v(xch.a1) at=18.39u
  let da1 = abs(a1e - a1r)*1e6
  set a1m_$nm = "$&da1"
  let t = (tl - 17.501e-6)*1e9 + 1e9*(dend lt 0.1)
  let dv = (vxs - vm1)*1e6
  echo "$nm: vm1 $&vm1 V, vx - vm1 at the end $&dv uV, d at the end $&dend V"
  set t_$nm = "$&t"
  setplot const
  destroy all
end
echo "t_resolve_up_52p_ns = $t_up_52p"
echo "t_resolve_dn_52p_ns = $t_dn_52p"
echo "t_resolve_up_17p_ns = $t_up_17p"
echo "t_resolve_dn_17p_ns = $t_dn_17p"
let w = ($t_up_52p gt $t_dn_52p)*$t_up_52p + ($t_up_52p le $t_dn_52p)*$t_dn_52p
let w2 = ($t_up_17p gt $t_dn_17p)*$t_up_17p + ($t_up_17p le $t_dn_17p)*$t_dn_17p
let w = (w gt w2)*w + (w le w2)*w2
echo "resolve_ns = $&w"
echo "a1_memory_up_52p_uv = $a1m_up_52p"
echo "a1_memory_dn_52p_uv = $a1m_dn_52p"
echo "a1_memory_up_17p_uv = $a1m_up_17p"
echo "a1_memory_dn_17p_uv = $a1m_dn_17p"
let m = ($a1m_up_52p gt $a1m_dn_52p)*$a1m_up_52p + ($a1m_up_52p le $a1m_dn_52p)*$a1m_dn_52p
let m2 = ($a1m_up_17p gt $a1m_dn_17p)*$a1m_up_17p + ($a1m_up_17p le $a1m_dn_17p)*$a1m_dn_17p
let m = (m gt m2)*m + (m le m2)*m2
echo "a1_memory_uv = $&m"
.endc
.end
