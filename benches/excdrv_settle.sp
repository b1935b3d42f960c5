* excdrv_settle.sp : excitation driver settling into pad, R_s and sensor
* ============================================================================
* excdrv_settle.sp : sensor plate settling, charge and on resistance
* ============================================================================
.param vdd=1.2
.param cx=17.5p
.option method=gear reltol=1e-4
.include $ROOT/build/xschem/excdrv.spice

* bench logic inverter
.subckt binv vdd vss a y
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* supplies through 1 Ohm
Vdda vsup 0 {vdd}
Rdda vsup vdda 1
Vss vsl 0 0
Rss vsl vss 1
Vlog vlog 0 {vdd}

* in rises at 50 ns and falls at 1100 ns
Vin in0 0 PULSE(0 {vdd} 50n 1n 1n 1049n 2200n)
Xin1 vlog 0 in0 in1 binv
Xin2 vlog 0 in1 in binv

XDUT vdda vss in exc excdrv

* pad, sensor, sense node
Cpad exc 0 10p
Rs exc plate 1k
Cs plate vx 16p
Cx vx 0 {cx}
Rx vx 0 100G

* on-resistance probe after settling: 100 uA out of exc when high, into it when low
Iprobe exc 0 PWL(0 0 960n 0 965n 100u 1040n 100u 1045n 0 2010n 0 2015n -100u 2090n -100u 2095n 0)

.control
save v(in) v(exc) v(plate) v(vdda) v(vss) i(Vdda)
let worst = 0
foreach c 17.5p 50p
  alterparam cx = $c
  reset
  tran 0.05n 2.1u
  let vd = v(vlog)[0]
  let half = vd / 2
  let tol = 1e-4 * vd
  meas tran tin_r when v(in)=half rise=1
  meas tran tin_f when v(in)=half fall=1
  meas tran vhi find v(plate) at=950n
  meas tran vlo find v(plate) at=2000n
  meas tran rail_hi find v(vdda) at=950n
  meas tran rail_lo find v(vss) at=2000n
  let err_r = abs(v(plate) - vhi)
  let err_f = abs(v(plate) - vlo)
  meas tran ts_r when err_r=tol cross=last from=50n to=950n
  meas tran ts_f when err_f=tol cross=last from=1090n to=2000n
  let settle_r = (ts_r - tin_r) * 1e9
  let settle_f = (ts_f - tin_f) * 1e9
  let off_hi = (rail_hi - vhi) * 1e6
  let off_lo = (vlo - rail_lo) * 1e6
  meas tran qr integ i(Vdda) from=40n to=950n
  meas tran qf integ i(Vdda) from=1090n to=2000n
  meas tran imin min i(Vdda) from=40n to=950n
  let ipeak = -imin * 1e3
  let q_rise = -qr * 1e12
  let q_fall = -qf * 1e12
  let ceff = 16p * $c / (16p + $c)
  let q_extra = q_rise + q_fall - (10p + ceff) * vd * 1e12
  let drop_p = v(vdda) - v(exc)
  let drop_n = v(exc) - v(vss)
  meas tran dp0 find drop_p at=955n
  meas tran dp1 find drop_p at=1035n
  meas tran dn0 find drop_n at=2005n
  meas tran dn1 find drop_n at=2085n
  let ron_p = (dp1 - dp0) / 100u
  let ron_n = (dn1 - dn0) / 100u
  let cxp = $c * 1e12
  echo "cx_pf = $&cxp"
  echo "settle_rise_ns = $&settle_r"
  echo "settle_fall_ns = $&settle_f"
  echo "plate_off_rail_hi_uv = $&off_hi"
  echo "plate_off_rail_lo_uv = $&off_lo"
  echo "ipeak_ma = $&ipeak"
  echo "q_rise_pc = $&q_rise"
  echo "q_fall_pc = $&q_fall"
  echo "q_extra_pc = $&q_extra"
  echo "ron_p_ohm = $&ron_p"
  echo "ron_n_ohm = $&ron_n"
  let worst = max(worst, max(settle_r, settle_f))
end
echo "settle_ns = $&worst"
.endc
.end
