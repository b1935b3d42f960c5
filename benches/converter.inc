* ============================================================================
* converter.inc : converter, logic and bench sensor for conversion benches
* ============================================================================
* Parameters set by the including deck:
*   cs cp          sensor and sense-pin parasitic capacitance
*   mode1 mode0    mode pins from the start
*   tmode          time at which the mode pins change to mode1b mode0b
*   weight offset  trim pins (weight 62, offset 0 before trim)
*   ramp0 tramp    supplies start at ramp0 x vdd and reach vdd at tramp
* Conversion decks ramp the supplies from 0 V in 1 us: the chain's operating
* point at ss, -40 C does not converge from the full supply, and the 16-clock
* reset after rst_n settles the sense node from wherever the ramp leaves it.
*   trst           rst_n is released at trst
*   tunit vhold    from tunit on, the sense pin is held at vhold through the
*                  ammeter vhold (fine unit by charge, unit.inc)
*   tstepa dstepa  vdda steps by dstepa at tstepa and back 12 us later
*   tstepr dstepr  vref steps by dstepr at tstepr and back 12 us later
*   tpause tgap    start falls at tpause for tgap, every tperiod: the
*   tperiod        converter idles in reset, as a bench changes the sensor

.include $ROOT/spice/paucap.spice

* ----------------------------------------------------------------------------
* supplies through 1 Ohm
* ----------------------------------------------------------------------------
Vdda  vdda_r 0 PWL(0 {ramp0 * vdd} {tramp} {vdd})
Vsta  vdda_s vdda_r PWL(0 0 {tstepa} 0 {tstepa + 2n} {dstepa} {tstepa + 12u} {dstepa} {tstepa + 12.002u} 0)
Rdda  vdda_s vdda 1
Vref  vref_r 0 PWL(0 {ramp0 * vref} {tramp} {vref})
Vstr  vref_s vref_r PWL(0 0 {tstepr} 0 {tstepr + 2n} {dstepr} {tstepr + 12u} {dstepr} {tstepr + 12.002u} 0)
Rref  vref_s vref 1
Vddd  vddd_s 0 PWL(0 {ramp0 * vddd} {tramp} {vddd})
Rddd  vddd_s vddd 1

* ----------------------------------------------------------------------------
* bench sensor: 10 pF pad on exc, R_s, C_S, C_P on sense
* ----------------------------------------------------------------------------
Cpad  exc 0 10p
Rs    exc plate 1k
Cs    plate sense {cs}
Cp    sense 0 {max(cp, 1f)}

* sense pin held for the fine unit by charge; 10 Ohm to the held level
Vunit unit_on 0 PWL(0 0 {tunit} 0 {tunit + 10n} 1)
Sunit sense held unit_on 0 swunit
Vhold held 0 {vhold}
.model swunit sw vt=0.5 vh=0.1 ron=10 roff=1e13

* charge into the held level, 1 mV per pC
* meas integ on a gear run is off by up to 1.4 %; an integrating capacitor
* shares the simulator's own discretisation, so its voltage is the charge.
Fhold 0 qhold Vhold 1
Chold qhold 0 1n
Rhold qhold 0 1t

* ----------------------------------------------------------------------------
* logic: 1 MHz clock with 2 ns edges, reset, start held high
* ----------------------------------------------------------------------------
Vclk   clk_a   0 PULSE(0 {vddd} 0.5u 2n 2n 498n 1u)
Vrst   rstn_a  0 PWL(0 0 {trst} 0 {trst + 2n} {vddd})
Vstart start_a 0 PULSE({vddd} 0 {tpause} 2n 2n {tgap} {tperiod})
Vmode1 mode1_a 0 PWL(0 {mode1 * vddd} {tmode} {mode1 * vddd} {tmode + 2n} {mode1b * vddd})
Vmode0 mode0_a 0 PWL(0 {mode0 * vddd} {tmode} {mode0 * vddd} {tmode + 2n} {mode0b * vddd})

* weight and offset pins
Vw6 w6_a 0 {vddd * floor(weight / 64)}
Vw5 w5_a 0 {vddd * (floor(weight / 32) - 2 * floor(weight / 64))}
Vw4 w4_a 0 {vddd * (floor(weight / 16) - 2 * floor(weight / 32))}
Vw3 w3_a 0 {vddd * (floor(weight / 8) - 2 * floor(weight / 16))}
Vw2 w2_a 0 {vddd * (floor(weight / 4) - 2 * floor(weight / 8))}
Vw1 w1_a 0 {vddd * (floor(weight / 2) - 2 * floor(weight / 4))}
Vw0 w0_a 0 {vddd * (weight - 2 * floor(weight / 2))}
Vo5 o5_a 0 {vddd * floor(offset / 32)}
Vo4 o4_a 0 {vddd * (floor(offset / 16) - 2 * floor(offset / 32))}
Vo3 o3_a 0 {vddd * (floor(offset / 8) - 2 * floor(offset / 16))}
Vo2 o2_a 0 {vddd * (floor(offset / 4) - 2 * floor(offset / 8))}
Vo1 o1_a 0 {vddd * (floor(offset / 2) - 2 * floor(offset / 4))}
Vo0 o0_a 0 {vddd * (offset - 2 * floor(offset / 2))}

* bridges into the logic
Ain [clk_a rstn_a start_a mode0_a mode1_a w0_a w1_a w2_a w3_a w4_a w5_a w6_a
+ o0_a o1_a o2_a o3_a o4_a o5_a cmp]
+ [clk_d rstn_d start_d mode0_d mode1_d w0_d w1_d w2_d w3_d w4_d w5_d w6_d
+ o0_d o1_d o2_d o3_d o4_d o5_d cmp_d] lin
.model lin adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=1n fall_delay=1n

* conversion logic (Icarus)
* d_cosim gives its first node to the vector's most significant bit, so the
* lists run from din[18] and dout[26] down.
Actrl [cmp_d o5_d o4_d o3_d o2_d o1_d o0_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+ mode1_d mode0_d start_d rstn_d clk_d]
+ [bhn_d done_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d lclk_d
+ bf5_d bf4_d bf3_d bf2_d bf1_d bf0_d bc3_d bc2_d bc1_d bc0_d pedn_d testn_d excn_d azn_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/paucap_cosim.vvp"]

* plate controls and the chain's bias hold leave the logic inverted (reset
* state at the operating point)
Aaz   azn_d   az_d   linv
Abh   bhn_d   bh_d   linv
Aexc  excn_d  exc_d  linv
Atest testn_d test_d linv
Aped  pedn_d  ped_d  linv
.model linv d_inverter rise_delay=1n fall_delay=1n

* chain enable, held by the hub
Ven en_i 0 {vddd}

* bridges out of the logic: only the converter's buffers are driven
Aout [az_d bh_d exc_d test_d ped_d bc0_d bc1_d bc2_d bc3_d bf0_d bf1_d bf2_d bf3_d bf4_d bf5_d
+ lclk_d]
+ [az_i bh_i exc_i test_i ped_i bc0_i bc1_i bc2_i bc3_i bf0_i bf1_i bf2_i bf3_i bf4_i bf5_i
+ lclk_i] lout
.model lout dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* code and done, read by the deck
Acode [q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d done_d]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done] lcode
.model lcode dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Rq0 q0 0 1meg
Rq1 q1 0 1meg
Rq2 q2 0 1meg
Rq3 q3 0 1meg
Rq4 q4 0 1meg
Rq5 q5 0 1meg
Rq6 q6 0 1meg
Rq7 q7 0 1meg
Rq8 q8 0 1meg
Rq9 q9 0 1meg
Rdone done 0 1meg

* ----------------------------------------------------------------------------
* converter
* ----------------------------------------------------------------------------
Xdut vdda vref vddd 0 sense exc en_i az_i bh_i exc_i test_i ped_i
+ bc3_i bc2_i bc1_i bc0_i bf5_i bf4_i bf3_i bf2_i bf1_i bf0_i lclk_i cmp paucap
