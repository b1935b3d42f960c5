* latch_kickback.sp : latch kickback into a 200 kOhm, 20 fF source
* ============================================================================
* latch_kickback.sp : latch kickback into a 200 kOhm source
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

* clock, high 500 ns from 0.5 us
Vck ck0 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Xck1 vlog vss ck0 ck1 binv
Xck2 vlog vss ck1 clk binv

* inputs, +10 mV; out4 and out5 modelled as 200 kOhm with 20 fF
Vsp sp 0 {vcm+5m}
Vsn sn 0 {vcm-5m}
Rsp sp inp 200k
Rsn sn inn 200k
Csp inp 0 20f
Csn inn 0 20f

XDUT vdda vss clk inp inn cmp latch

* next stage
Xload vlog vss cmp cmpl binv
Cload cmp 0 2f

.control
save v(clk) v(inp) v(inn) v(sp) v(sn)
let worst_peak = 0
let worst_diff = 0
let worst_rec = 0
foreach cm 0.3 0.5 0.7
  alterparam vcm = $cm
  reset
  tran 0.1n 2.5u 0 2n
  let half = v(vlog)[0] / 2
  meas tran tr when v(clk)=half rise=2
  meas tran tf when v(clk)=half fall=2
  let devp = abs(v(inp) - v(sp))
  let devn = abs(v(inn) - v(sn))
  let devd = abs(v(inp) - v(inn) - v(sp) + v(sn))
  meas tran pkp max devp from=1.4u to=2.5u
  meas tran pkn max devn from=1.4u to=2.5u
  meas tran pkd max devd from=1.4u to=2.5u
  meas tran rpr when devp=1m cross=last from=1.4u to=1.95u
  meas tran rnr when devn=1m cross=last from=1.4u to=1.95u
  meas tran rpf when devp=1m cross=last from=1.95u to=2.5u
  meas tran rnf when devn=1m cross=last from=1.95u to=2.5u
  let peak_mv = max(pkp, pkn) * 1e3
  let diff_mv = pkd * 1e3
  let rec_rise = (max(rpr, rnr) - tr) * 1e9
  let rec_fall = (max(rpf, rnf) - tf) * 1e9
  let cmmv = $cm * 1000
  echo "cm_mv = $&cmmv"
  echo "kick_peak_mv = $&peak_mv"
  echo "kick_diff_mv = $&diff_mv"
  echo "recover_rise_ns = $&rec_rise"
  echo "recover_fall_ns = $&rec_fall"
  let worst_peak = max(worst_peak, peak_mv)
  let worst_diff = max(worst_diff, diff_mv)
  let worst_rec = max(worst_rec, max(rec_rise, rec_fall))
end
echo "kickback_mv = $&worst_peak"
echo "kickback_diff_mv = $&worst_diff"
echo "kick_recover_ns = $&worst_rec"
.endc
.end
