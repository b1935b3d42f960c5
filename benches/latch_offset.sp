* latch_offset.sp : latch input offset from a slow differential ramp
* ============================================================================
* latch_offset.sp : latch offset from a slow differential ramp
* ============================================================================
.param vdd=1.2
.param vcm=0.5
.option method=gear reltol=1e-4
.include $ROOT/build/xschem/latch.spice

* bench logic inverter
.subckt binv vdd vss a y
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* supplies, 10 pF local decoupling
Vdda vsup 0 {vdd}
Rdda vsup vdda 1
Cdda vdda 0 10p
Vss vss 0 0
Vlog vlog 0 {vdd}

* clock, rising at k + 0.5 us
Vck ck0 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Xck1 vlog vss ck0 ck1 binv
Xck2 vlog vss ck1 clk binv

* differential ramp, -40 mV to +40 mV over 40 clocks
Vsp sp 0 PWL(0 {vcm-20m} 40u {vcm+20m})
Vsn sn 0 PWL(0 {vcm+20m} 40u {vcm-20m})
Rsp sp inp 200k
Rsn sn inn 200k
Csp inp 0 20f
Csn inn 0 20f

XDUT vdda vss clk inp inn cmp latch

* next stage
Xload vlog vss cmp cmpl binv
Cload cmp 0 2f

.control
save v(cmp) v(vlog)
tran 1n 40u 0 2n
let half = v(vlog)[0] / 2
let trip = 0
let found = 0
let k = 1
while k lt 40
  let tk = (k + 0.95) * 1u
  meas tran ck find v(cmp) at=$&tk
  if found = 0
    if ck gt half
      let trip = 2 * k - 40
      let found = 1
    end
  end
  let k = k + 1
end
if found = 0
  echo "no decision change over +-40 mV"
  quit 1
end
echo "offset_mv = $&trip"
.endc
.end
